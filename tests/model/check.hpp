// Test cases
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

struct Register {
    Register(const char* name, std::function<void()> body) { cases().push_back({name, body}); }
};

#define TEST_CASE(name)                              \
    static void name();                              \
    static Register register_##name(#name, name);    \
    static void name()

inline void expect(bool condition, const std::string& what) {
    if (!condition) throw std::runtime_error(what);
}

inline void expect_near(double value, double wanted, double tolerance, const std::string& what) {
    if (!(std::fabs(value - wanted) <= tolerance))
        throw std::runtime_error(what + ": " + std::to_string(value) + " against " + std::to_string(wanted));
}

template <typename Body>
void expect_throws(Body body, const std::string& what) {
    try {
        body();
    } catch (const std::exception&) {
        return;
    }
    throw std::runtime_error(what + " did not fail");
}

// Run every case and print one line each, then the totals.
inline int run_cases(const char* suite) {
    int passed = 0, failed = 0;
    for (const auto& test : cases()) {
        try {
            test.body();
            std::printf("PASS %s.%s\n", suite, test.name.c_str());
            ++passed;
        } catch (const std::exception& error) {
            std::printf("FAIL %s.%s: %s\n", suite, test.name.c_str(), error.what());
            ++failed;
        }
    }
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed ? 1 : 0;
}
