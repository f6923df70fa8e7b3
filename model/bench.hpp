// ---------------------------------------------------------------------------
// bench.hpp            self-checking logic bench around the model
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>

namespace kpmodel {

// Runs every case on the tables under FOLDER/{tt,ss,ff}. Returns non-zero
// when a case could not run at all.
int run_bench(const std::string& folder, std::ostream& out);

}  // namespace kpmodel
