// ---------------------------------------------------------------------------
// pll_tests.cpp    test runner for the measurement library and tool
// ---------------------------------------------------------------------------
#include "harness.hpp"
#include "test_paths.hpp"

#include <exception>

TestPaths& test_paths()
{
    static TestPaths paths;
    return paths;
}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: pll_tests PLLMEAS CASES_FOLDER SCRATCH_FOLDER\n");
        return 2;
    }
    const std::string pllmeas = argv[1];
    const auto slash = pllmeas.find_last_of('/');
    const std::string folder = slash == std::string::npos ? "." : pllmeas.substr(0, slash);
    test_paths() = {pllmeas, folder + "/pllmodel", argv[2], argv[3]};

    int passed = 0;
    int failed = 0;
    for (const auto& test : harness::registry()) {
        harness::failures_in_current_test() = 0;
        try {
            test.body();
        } catch (const std::exception& error) {
            harness::report_failure(__FILE__, __LINE__, std::string("unexpected exception: ") + error.what());
        }

        const bool ok = harness::failures_in_current_test() == 0;
        std::printf("%s %s\n", ok ? "ok  " : "FAIL", test.name.c_str());
        ++(ok ? passed : failed);
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
