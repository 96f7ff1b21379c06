// A MOS transistor row: one diffusion strip with `gates` fingers side by side, source/drain
// columns between them, each with a column of licon cuts and an li1 strap over them.
// Drawn to the relaxed rules; implants and wells belong to the slice frame around it.
#pragma once
#include <vector>
#include "devices/contact.hpp"

namespace rudet::devices {

struct MosRow {
  Coord x0 = 0;        // left diffusion edge
  Coord y0 = 0;        // bottom diffusion edge
  Coord w = 0;         // transistor width (diffusion height)
  int gates = 1;
  Coord poly_y0 = 0, poly_y1 = 0;  // gate poly extent (at least the endcaps beyond diffusion)
  bool draw_poly = true;           // false when another row's gates already run through this one
};

struct MosGeom {
  Rect diff;
  std::vector<Rect> gates;     // gate poly rectangles (full extent)
  std::vector<Rect> sd_cuts;   // bounding box of each source/drain cut column, left to right
  std::vector<Rect> sd_li;     // li1 strap over each column
};

// Pitch of one finger: gate length plus one source/drain column.
Coord mos_sd_length(const tech::Rules& r);
MosGeom draw_mos_row(Cell& c, const tech::Rules& r, const MosRow& m);

}  // namespace rudet::devices
