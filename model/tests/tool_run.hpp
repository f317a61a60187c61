// ---------------------------------------------------------------------------
// tool_run.hpp    run a tool and read its figures
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace harness {

struct ToolRun {
    int status = -1;
    std::multimap<std::string, double> figures;
    long unreadable_lines = 0;
    std::string error_text;

    double figure(const std::string& name) const;
    std::size_t count(const std::string& name) const { return figures.count(name); }
};

std::string read_text(const std::string& path);

// stdout and stderr go to capture + "_out.txt" and capture + "_err.txt"
ToolRun run_tool(const std::string& tool, const std::vector<std::string>& arguments, const std::string& capture);

void check_failure(const ToolRun& run, const std::string& fragment, const char* file, int line);

}  // namespace harness

#define CHECK_FAILS(run, fragment) harness::check_failure((run), (fragment), __FILE__, __LINE__)
