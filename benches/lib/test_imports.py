# ---------------------------------------------------------------------------
# test_imports.py    one direction through the bench library
# ---------------------------------------------------------------------------
import ast
import os
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))

# from the run folders and decks up to the model's inputs
ORDER = ["pllbench", "opcheck", "netlist", "spur", "characterise", "regnoise", "noise"]


def library_imports():
    modules = {name[:-3] for name in os.listdir(LIB)
               if name.endswith(".py") and not name.startswith("test_") and name != "benchtest.py"}
    graph = {}
    for module in modules:
        with open(os.path.join(LIB, module + ".py")) as f:
            tree = ast.parse(f.read())
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module:
                found.add(node.module)
        graph[module] = found & modules
    return graph


class Direction(unittest.TestCase):
    def test_every_module_is_placed(self):
        self.assertEqual(set(library_imports()), set(ORDER))

    def test_imports_only_run_downwards(self):
        for module, imported in library_imports().items():
            for name in imported:
                self.assertLess(ORDER.index(name), ORDER.index(module), "%s imports %s" % (module, name))

    def test_characterisation_does_not_reach_noise(self):
        graph = library_imports()
        self.assertNotIn("noise", graph["characterise"])
        self.assertNotIn("regnoise", graph["characterise"])
        self.assertIn("characterise", graph["noise"])
