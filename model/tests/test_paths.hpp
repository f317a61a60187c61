// ---------------------------------------------------------------------------
// test_paths.hpp    tool and case locations for the tests
// ---------------------------------------------------------------------------
#pragma once

#include <string>

struct TestPaths {
    std::string pllmeas;
    std::string pllmodel;
    std::string cases;
    std::string scratch;
};

TestPaths& test_paths();
