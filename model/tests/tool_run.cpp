// ---------------------------------------------------------------------------
// tool_run.cpp    run a tool and read its figures
// ---------------------------------------------------------------------------
#include "tool_run.hpp"

#include "harness.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/wait.h>

namespace harness {

namespace {

std::string quoted(const std::string& text)
{
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

}  // namespace

double ToolRun::figure(const std::string& name) const
{
    const auto found = figures.find(name);
    return found == figures.end() ? std::nan("") : found->second;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

ToolRun run_tool(const std::string& tool, const std::vector<std::string>& arguments, const std::string& capture)
{
    const std::string output = capture + "_out.txt";
    const std::string errors = capture + "_err.txt";

    std::string command = quoted(tool);
    for (const auto& argument : arguments)
        command += " " + quoted(argument);
    command += " >" + quoted(output) + " 2>" + quoted(errors);

    ToolRun run;
    const int raw = std::system(command.c_str());
    run.status = (raw != -1 && WIFEXITED(raw)) ? WEXITSTATUS(raw) : -1;
    run.error_text = read_text(errors);

    std::istringstream lines(read_text(output));
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value = 0.0;
        if (fields >> name >> equals >> value && equals == "=")
            run.figures.emplace(name, value);
        else
            ++run.unreadable_lines;
    }
    return run;
}

void check_failure(const ToolRun& run, const std::string& fragment, const char* file, int line)
{
    if (run.status != 1)
        report_failure(file, line, "exit status " + std::to_string(run.status) + ", expected 1");
    if (!run.figures.empty())
        report_failure(file, line, "figures printed on failure");
    if (run.error_text.find(fragment) == std::string::npos)
        report_failure(file, line, "stderr '" + run.error_text + "' lacks '" + fragment + "'");
}

}  // namespace harness
