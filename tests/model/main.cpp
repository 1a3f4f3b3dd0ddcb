#include "check.hpp"

#include <exception>
#include <iostream>
#include <map>
#include <string>

void test_linear();
void test_filter();
void test_tables();
void test_phase_step();
void test_frequency_step();
void test_loop();
void test_jitter();
void test_noise_tables();
void test_partial();

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"linear", test_linear},         {"filter", test_filter},
        {"tables", test_tables},         {"phase_step", test_phase_step},
        {"frequency_step", test_frequency_step}, {"loop", test_loop},
        {"jitter", test_jitter},                 {"noise_tables", test_noise_tables},
        {"partial", test_partial},
    };
    if (argc != 2 || !cases.count(argv[1])) {
        std::cerr << "usage: model_tests linear|filter|tables|loop|phase_step|frequency_step|jitter|noise_tables|partial\n";
        return 2;
    }

    try {
        cases.at(argv[1])();
    } catch (const std::exception& error) {
        std::cerr << "FAIL unexpected exception: " << error.what() << '\n';
        return 1;
    }
    if (check::failures > 0) {
        std::cerr << check::failures << " checks failed\n";
        return 1;
    }
    return 0;
}
