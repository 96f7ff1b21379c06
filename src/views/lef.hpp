// LEF abstract written from the same geometry as the layout: SIZE from the boundary, pins with
// their drawn shapes and layers, routing layers outside pins as obstructions.
#pragma once
#include <string>
#include "geom/geom.hpp"

namespace rudet::views {
std::string lef_text(const geom::Cell& c, const std::string& site = "");
}
