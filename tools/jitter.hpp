// ---------------------------------------------------------------------------
// jitter.hpp           kpmeas commands of the random jitter estimate
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace kpmeas {

extern const char* const jitter_usage;
extern const char* const jitter_help;

// False when the command is not a jitter command.
bool run_jitter(const std::vector<std::string>& arguments, std::ostream& out);

}  // namespace kpmeas
