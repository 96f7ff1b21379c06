#include "devices/contact.hpp"
#include <algorithm>
#include <stdexcept>

namespace rudet::devices {

std::vector<Rect> cut_array(const Rect& room, Coord cut, Coord space) {
  std::vector<Rect> out;
  auto count = [&](Coord len) { return len < cut ? 0 : static_cast<int>((len - cut) / (cut + space)) + 1; };
  int nx = count(room.width()), ny = count(room.height());
  if (nx == 0 || ny == 0) return out;
  Coord used_x = nx * cut + (nx - 1) * space, used_y = ny * cut + (ny - 1) * space;
  // Centre, rounded down to the grid.
  Coord x0 = room.x0 + (room.width() - used_x) / 2 / geom::kGrid * geom::kGrid;
  Coord y0 = room.y0 + (room.height() - used_y) / 2 / geom::kGrid * geom::kGrid;
  for (int j = 0; j < ny; ++j)
    for (int i = 0; i < nx; ++i) {
      Coord x = x0 + i * (cut + space), y = y0 + j * (cut + space);
      out.push_back({x, y, x + cut, y + cut});
    }
  return out;
}

std::vector<Rect> draw_cuts(Cell& c, Layer layer, const Rect& room, const tech::Rule& size, const tech::Rule& space) {
  auto cuts = cut_array(room, size.relaxed, space.relaxed);
  if (cuts.empty())
    throw std::runtime_error(c.name + ": no " + tech::info(layer).name + " cut fits (" + size.id + "/" + space.id +
                             ") at (" + std::to_string(room.x0) + "," + std::to_string(room.y0) + ") nm");
  for (auto& cut : cuts) c.add_rect(layer, cut);
  return cuts;
}

Rect bbox(const std::vector<Rect>& cuts) {
  Rect b;
  for (auto& r : cuts) b = b.united(r);
  return b;
}

Stack li_to_metal(Cell& c, const tech::Rules& r, Coord cx, Coord cy, bool to_met2) {
  Stack s;
  // Two mcons above each other.
  Coord mh = 2 * r.mcon_size.relaxed + r.mcon_spacing.relaxed;
  Rect mroom = Rect::centered(cx, cy, r.mcon_size.relaxed, mh);
  s.mcon_bbox = bbox(draw_cuts(c, Layer::mcon, mroom, r.mcon_size, r.mcon_spacing));
  Rect m1 = s.mcon_bbox.grown(r.met1_enclosure_mcon.relaxed, r.met1_enclosure_mcon_end.relaxed);
  if (to_met2) {
    Coord vh = 2 * r.via_size.relaxed + r.via_spacing.relaxed;
    Rect vroom = Rect::centered(cx, cy, r.via_size.relaxed, vh);
    s.via_bbox = bbox(draw_cuts(c, Layer::via, vroom, r.via_size, r.via_spacing));
    m1 = m1.united(s.via_bbox.grown(r.met1_enclosure_via.relaxed, r.met1_enclosure_via_end.relaxed));
    s.met2 = s.via_bbox.grown(r.met2_enclosure_via.relaxed, r.met2_enclosure_via_end.relaxed);
  }
  s.met1 = m1;
  c.add_rect(Layer::met1, m1);
  return s;
}

}  // namespace rudet::devices
