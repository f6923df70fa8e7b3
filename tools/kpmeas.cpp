// ---------------------------------------------------------------------------
// kpmeas.cpp           measurement front end for bench waveforms
// ---------------------------------------------------------------------------
#include "command.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return kpmeas::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
