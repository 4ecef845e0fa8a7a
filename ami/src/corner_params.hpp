// =============================================================================
// corner_params.hpp    parameter files built into the library
// =============================================================================
#pragma once

#include "params.hpp"

#include <string>

namespace lrx::ami {

// the text of ami/params/CORNER.params, empty for a corner not built in
std::string corner_text(const std::string& corner);

// read through the model's own parser, so its checks hold
Params corner_params(const std::string& corner);

}  // namespace lrx::ami
