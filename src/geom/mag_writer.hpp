// Magic .mag writer: one file per cell, `use` lines for hierarchy (arrays expanded to one use
// per element), mask layers turned into Magic's device-level types (ndiff, nmos, ndiffc, ...)
// with the same boolean derivation Magic's own GDS reader applies, so both views extract alike.
#pragma once
#include <string>
#include "geom/geom.hpp"

namespace rudet::geom {
std::string mag_text(const Cell& c);
// Writes <dir>/<cell>.mag for the cell and every cell below it.
void write_mag_hierarchy(const Cell& top, const std::string& dir);
}
