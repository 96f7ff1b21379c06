#include "geom/geom.hpp"
#include <algorithm>
#include <functional>
#include <set>
#include <stdexcept>

namespace rudet::geom {

namespace {
struct M { int a, b, d, e; };
// (x, y) -> (a x + b y, d x + e y), in the order of enum Orient.
constexpr M kMat[8] = {{1, 0, 0, 1},  {0, -1, 1, 0}, {-1, 0, 0, -1}, {0, 1, -1, 0},
                       {1, 0, 0, -1}, {-1, 0, 0, 1}, {0, 1, 1, 0},   {0, -1, -1, 0}};
Orient from_matrix(const M& m) {
  for (int i = 0; i < 8; ++i)
    if (kMat[i].a == m.a && kMat[i].b == m.b && kMat[i].d == m.d && kMat[i].e == m.e) return static_cast<Orient>(i);
  throw std::logic_error("not an orthogonal orientation");
}
}  // namespace

const char* orient_name(Orient o) {
  static const char* names[] = {"R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90"};
  return names[static_cast<int>(o)];
}

Rect Rect::united(const Rect& o) const {
  if (empty()) return o;
  if (o.empty()) return *this;
  return {std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1)};
}

Point Transform::apply(Point p) const {
  const M& m = kMat[static_cast<int>(orient)];
  return {m.a * p.x + m.b * p.y + offset.x, m.d * p.x + m.e * p.y + offset.y};
}

Rect Transform::apply(const Rect& r) const {
  Point a = apply(Point{r.x0, r.y0}), b = apply(Point{r.x1, r.y1});
  return {std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)};
}

Transform Transform::then(const Transform& outer) const {
  const M& i = kMat[static_cast<int>(orient)];
  const M& o = kMat[static_cast<int>(outer.orient)];
  M c{o.a * i.a + o.b * i.d, o.a * i.b + o.b * i.e, o.d * i.a + o.e * i.d, o.d * i.b + o.e * i.e};
  Transform t;
  t.orient = from_matrix(c);
  t.offset = outer.apply(offset);
  return t;
}

bool Transform::gds_reflect() const {
  return orient == Orient::MX || orient == Orient::MY || orient == Orient::MXR90 || orient == Orient::MYR90;
}

int Transform::gds_angle() const {
  switch (orient) {
    case Orient::R0: case Orient::MX: return 0;
    case Orient::R90: case Orient::MXR90: return 90;
    case Orient::R180: case Orient::MY: return 180;
    default: return 270;
  }
}

void Transform::matrix(int& a, int& b, int& d, int& e) const {
  const M& m = kMat[static_cast<int>(orient)];
  a = m.a; b = m.b; d = m.d; e = m.e;
}

Rect Shape::bbox() const {
  Rect r{points[0].x, points[0].y, points[0].x, points[0].y};
  for (auto& p : points) r = {std::min(r.x0, p.x), std::min(r.y0, p.y), std::max(r.x1, p.x), std::max(r.y1, p.y)};
  return r;
}

bool Shape::is_rect() const {
  if (points.size() != 4) return false;
  Rect b = bbox();
  for (auto& p : points)
    if ((p.x != b.x0 && p.x != b.x1) || (p.y != b.y0 && p.y != b.y1)) return false;
  return true;
}

static void check_grid(const Rect& r, const std::string& what) {
  if (!r.on_grid()) throw std::logic_error(what + " is off the 5 nm grid");
  if (r.empty()) throw std::logic_error(what + " is empty");
}

void Cell::add_rect(Layer l, const Rect& r) {
  check_grid(r, name + ": " + tech::info(l).name + " rectangle");
  shapes.push_back({l, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}});
}

void Cell::add_polygon(Layer l, std::vector<Point> pts) {
  for (size_t i = 0; i < pts.size(); ++i) {
    const Point& a = pts[i];
    const Point& b = pts[(i + 1) % pts.size()];
    if (a.x % kGrid || a.y % kGrid) throw std::logic_error(name + ": polygon point off grid");
    if (a.x != b.x && a.y != b.y) throw std::logic_error(name + ": polygon is not Manhattan");
  }
  shapes.push_back({l, std::move(pts)});
}

void Cell::add_pin(const std::string& net, Layer l, const Rect& r, const std::string& direction,
                   const std::string& use) {
  check_grid(r, name + ": pin " + net);
  int order = static_cast<int>(pins.size()) + 1;
  for (auto& p : pins)
    if (p.net == net) order = p.port_order;  // a second shape of the same port
  pins.push_back({net, l, r, order, use, direction});
}

Instance& Cell::place(const Cell& c, const std::string& inst_name, Orient o, Point offset) {
  Instance i;
  i.cell = &c;
  i.name = inst_name;
  i.xform = {o, offset};
  instances.push_back(i);
  return instances.back();
}

Instance& Cell::place_array(const Cell& c, const std::string& inst_name, Orient o, Point offset, int cols, int rows,
                            Coord col_pitch, Coord row_pitch) {
  Instance& i = place(c, inst_name, o, offset);
  i.cols = cols;
  i.rows = rows;
  i.col_pitch = col_pitch;
  i.row_pitch = row_pitch;
  return i;
}

static void flatten(const Cell& c, const Transform& t, std::vector<Shape>& out) {
  for (auto& s : c.shapes) {
    Shape f{s.layer, {}};
    for (auto& p : s.points) f.points.push_back(t.apply(p));
    out.push_back(std::move(f));
  }
  for (auto& inst : c.instances)
    for (int r = 0; r < inst.rows; ++r)
      for (int k = 0; k < inst.cols; ++k) {
        Transform local = inst.xform;
        local.offset.x += k * inst.col_pitch;
        local.offset.y += r * inst.row_pitch;
        flatten(*inst.cell, local.then(t), out);
      }
}

std::vector<Shape> Cell::flat_shapes() const {
  std::vector<Shape> out;
  flatten(*this, Transform{}, out);
  return out;
}

std::vector<Pin> Cell::flat_pins() const { return pins; }

std::vector<const Cell*> Cell::hierarchy() const {
  std::vector<const Cell*> order;
  std::set<const Cell*> done;
  std::function<void(const Cell*)> visit = [&](const Cell* c) {
    if (done.count(c)) return;
    for (auto& i : c->instances) visit(i.cell);
    done.insert(c);
    order.push_back(c);
  };
  visit(this);
  return order;
}

Cell& Library::add(const std::string& n) {
  if (find(n)) throw std::logic_error("cell " + n + " defined twice");
  cells.emplace_back();
  cells.back().name = n;
  return cells.back();
}

const Cell* Library::find(const std::string& n) const {
  for (auto& c : cells)
    if (c.name == n) return &c;
  return nullptr;
}

}  // namespace rudet::geom
