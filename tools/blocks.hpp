// ---------------------------------------------------------------------------
// blocks.hpp           kpmeas commands of the block benches
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace kpmeas {

extern const char* const block_usage;
extern const char* const block_help;

// False when the command is not a block bench command.
bool run_block(const std::vector<std::string>& arguments, std::ostream& out);

}  // namespace kpmeas
