// Magic .mag writer: one file per cell, `use` lines for hierarchy (arrays expanded to one use
// per element), mask layers turned into Magic's device-level types (ndiff, nmos, ndiffc, ...)
// with the same boolean derivation Magic's own GDS reader applies, so both views extract alike.
#pragma once
#include <set>
#include <string>
#include "geom/geom.hpp"

namespace rudet::geom {
std::string mag_text(const Cell& c);
// Writes <dir>/<cell>.mag for the cell and every cell below it; with `written`, only for the
// cells not in it yet (they are added), so a cell shared by several tops is written once.
void write_mag_hierarchy(const Cell& top, const std::string& dir, std::set<const Cell*>* written = nullptr);
}
