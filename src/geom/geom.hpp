// Geometry core: integer nanometre coordinates on the 5 nm manufacturing grid, rectangles,
// Manhattan polygons, labels/pins, cells, instances in the eight orientations, and arrays.
#pragma once
#include <cstdint>
#include <deque>
#include <string>
#include <vector>
#include "tech/layers.hpp"

namespace rudet::geom {

using Coord = std::int64_t;      // nanometres
constexpr Coord kGrid = 5;       // sky130 manufacturing grid, nm
using tech::Layer;

// Micrometres to nanometres, for constants written in um; must land on the grid.
constexpr Coord um(double v) { return static_cast<Coord>(v * 1000.0 + (v >= 0 ? 0.5 : -0.5)); }

struct Point {
  Coord x = 0, y = 0;
  bool operator==(const Point& o) const { return x == o.x && y == o.y; }
};

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  static Rect centered(Coord cx, Coord cy, Coord w, Coord h) { return {cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h}; }
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
  Rect grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
  Rect united(const Rect& o) const;
  bool contains(const Rect& o) const { return o.x0 >= x0 && o.y0 >= y0 && o.x1 <= x1 && o.y1 <= y1; }
  bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
  bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
  bool on_grid() const { return x0 % kGrid == 0 && y0 % kGrid == 0 && x1 % kGrid == 0 && y1 % kGrid == 0; }
};

// The eight orientations (LEF/DEF names).  MX mirrors about the x axis (y -> -y), MY about y.
enum class Orient { R0, R90, R180, R270, MX, MY, MXR90, MYR90 };
const char* orient_name(Orient o);

struct Transform {
  Orient orient = Orient::R0;
  Point offset;
  Point apply(Point p) const;
  Rect apply(const Rect& r) const;
  Transform then(const Transform& outer) const;  // this first, then outer
  // GDS STRANS: reflect about x first, then rotate counter-clockwise.
  bool gds_reflect() const;
  int gds_angle() const;
  // Magic "transform a b c d e f" matrix (without the offset).
  void matrix(int& a, int& b, int& d, int& e) const;
};

struct Shape {
  Layer layer;
  std::vector<Point> points;  // Manhattan polygon, counter-clockwise, not closed; 4 points for a rect
  Rect bbox() const;
  bool is_rect() const;
};

struct Pin {
  std::string net;
  Layer layer;
  Rect rect;
  int port_order;       // order of the port on the cell's .subckt line
  std::string use;      // SIGNAL, POWER, GROUND
  std::string direction;  // INPUT, OUTPUT, INOUT
};

// A place drawn at a rule's minimum on purpose (still legal), with the reason; the relaxed-rule
// audit lists it with that reason.  It never hides a finding.
struct MinimumReason {
  std::string rule_id;
  Rect area;
  std::string reason;
};

struct Cell;

struct Instance {
  const Cell* cell = nullptr;
  std::string name;
  Transform xform;
  int cols = 1, rows = 1;   // > 1 makes an array (GDS AREF)
  Coord col_pitch = 0, row_pitch = 0;  // in the parent's coordinates
};

struct Cell {
  std::string name;
  std::vector<Shape> shapes;
  std::vector<Pin> pins;
  std::vector<Instance> instances;
  Rect boundary;  // prBoundary: the abutment box
  std::vector<MinimumReason> minimum_reasons;

  void add_rect(Layer l, const Rect& r);
  void add_polygon(Layer l, std::vector<Point> pts);
  void add_pin(const std::string& net, Layer l, const Rect& r, const std::string& direction,
               const std::string& use = "SIGNAL");
  Instance& place(const Cell& c, const std::string& inst_name, Orient o, Point offset);
  Instance& place_array(const Cell& c, const std::string& inst_name, Orient o, Point offset, int cols,
                        int rows, Coord col_pitch, Coord row_pitch);
  // All shapes of this cell and below, in this cell's coordinates.
  std::vector<Shape> flat_shapes() const;
  std::vector<Pin> flat_pins() const;  // only this cell's own pins (ports)
  // Every cell used below this one (children before parents), this one last.
  std::vector<const Cell*> hierarchy() const;
};

// Owns cells with stable addresses.
struct Library {
  std::string name = "rudet";
  std::deque<Cell> cells;
  Cell& add(const std::string& name);
  const Cell* find(const std::string& name) const;
};

}  // namespace rudet::geom
