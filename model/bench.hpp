// ---------------------------------------------------------------------------
// bench.hpp            self-checking logic bench around the model
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace kpmodel {

// A case that is known to fail, with the key of its row in signoff/pending
struct ListedMiss {
    std::string name;
    std::string row;
    std::string reason;
};

// Reads the list of listed misses: a header line "case row reason", then one
// miss a line. A missing file, a wrong header, a short line or a case listed
// twice stops with the file and line.
std::vector<ListedMiss> load_listed_misses(const std::string& path);

struct CaseResult {
    std::string name;
    bool        pass = false;
    bool        ran  = true;
};

// failures counts every failed case that is not a listed miss, and every
// case that could not run, listed or not
struct Tally {
    int failures      = 0;
    int listed_missed = 0;
    int listed_passed = 0;
    int not_run       = 0;
};

// Throws when a listed miss names no case of the results.
Tally tally(const std::vector<CaseResult>& results, const std::vector<ListedMiss>& misses);

// Runs every case on the tables under FOLDER/{tt,ss,ff}, with the listed
// misses read from MISSES. Returns non-zero when a case could not run at all.
int run_bench(const std::string& folder, const std::string& misses, std::ostream& out);

}  // namespace kpmodel
