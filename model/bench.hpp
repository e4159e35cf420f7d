#pragma once

#include <string>

namespace lentick::model {

// self-checking cases of the logic closed around the model; writes logic_cases.txt into the run folder
int logic_bench(const std::string& cases_folder, const std::string& run_folder);

}  // namespace lentick::model
