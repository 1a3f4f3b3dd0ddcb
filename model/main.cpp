#include "model/cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return sokmodel::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
