#include "check.hpp"

#include <exception>
#include <iostream>
#include <map>
#include <string>

void test_freq();
void test_edges();
void test_count();
void test_settle();
void test_lock();
void test_cycles();
void test_tuning();
void test_bank();
void test_solve();
void test_power();
void test_mean();
void test_cli();
void test_tank();
void test_response();
void test_offset();
void test_pulses();

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"freq", test_freq},     {"edges", test_edges},   {"count", test_count},
        {"settle", test_settle}, {"lock", test_lock}, {"cycles", test_cycles}, {"tuning", test_tuning},
        {"bank", test_bank},
        {"solve", test_solve},   {"power", test_power},   {"mean", test_mean},
        {"cli", test_cli},       {"tank", test_tank},     {"response", test_response},
        {"offset", test_offset},
        {"pulses", test_pulses},
    };
    return check::run(argc, argv, cases, "measure_tests freq|edges|count|settle|lock|cycles|tuning|bank|solve|power|mean|cli|tank|response|offset|pulses");
}
