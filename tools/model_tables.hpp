// ---------------------------------------------------------------------------
// model_tables.hpp     kpmeas commands that write the model's tables
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace kpmeas {

extern const char* const model_table_usage;
extern const char* const model_table_help;

struct DetectorTerms {
    double offset = 0.0;
    double reset  = 0.0;
};

// Zero-charge phase less the model's own pump mismatch term, which is the
// mean reset pulse times (i_dn - i_up)/i_up at vctrl. The curve is one
// setting's rows of the pump table in file order, and where vctrl lies on
// a shared point the later segment is used.
DetectorTerms detector_terms(const std::vector<double>& vctrl, const std::vector<double>& up,
                             const std::vector<double>& dn, double at, double zero, double reset_up,
                             double reset_dn);

// False when the command is not a model table command.
bool run_model_table(const std::vector<std::string>& arguments, std::ostream& out);

}  // namespace kpmeas
