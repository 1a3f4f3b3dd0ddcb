#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace sokmeas {

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace sokmeas
