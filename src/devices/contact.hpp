// Contacts and vias: cut arrays that put as many cuts as fit (two or more wherever there is
// room, for yield), and the pads that enclose them with the relaxed enclosures.
#pragma once
#include <vector>
#include "geom/geom.hpp"
#include "tech/rules.hpp"

namespace rudet::devices {
using geom::Cell;
using geom::Coord;
using geom::Layer;
using geom::Rect;

// Cuts of side `cut` at spacing `space` centred in `room` (the area cut squares may cover).
// Returns as many as fit in each direction (possibly none).
std::vector<Rect> cut_array(const Rect& room, Coord cut, Coord space);

// Draws the cut array on `layer`; throws with the rule id if not even one cut fits.
std::vector<Rect> draw_cuts(Cell& c, Layer layer, const Rect& room, const tech::Rule& size, const tech::Rule& space);

// Bounding box of cuts.
Rect bbox(const std::vector<Rect>& cuts);

// A vertical two-cut stack from li1 up to met1 (and met2 if to_met2) centred at (cx, cy):
// two mcons above each other, met1 pad, optionally two vias and a met2 pad.
struct Stack {
  Rect mcon_bbox, met1, via_bbox, met2;
};
Stack li_to_metal(Cell& c, const tech::Rules& r, Coord cx, Coord cy, bool to_met2);

}  // namespace rudet::devices
