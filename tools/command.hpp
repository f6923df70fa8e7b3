// ---------------------------------------------------------------------------
// command.hpp          kpmeas command line
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace kpmeas {

enum Status { status_ok = 0, status_fault = 1, status_usage = 2, status_long_span = 3 };

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace kpmeas
