#include "measure/cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return sokmeas::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
