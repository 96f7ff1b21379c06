#include "route/grid_router.hpp"
#include <algorithm>
#include <cmath>
#include <queue>
#include <set>
#include <stdexcept>

namespace rudet::route {

namespace {
constexpr int kLayers = 3;  // li1, met1, met2
const Layer kLayer[kLayers] = {Layer::li1, Layer::met1, Layer::met2};
const Layer kCut[2] = {Layer::mcon, Layer::via};

Coord wire_w(const tech::Rules& r, int l) {
  if (l == 0) return r.mcon_size.relaxed + 2 * r.li1_enclosure_mcon.relaxed;
  if (l == 1) return std::max(r.via_size.relaxed + 2 * r.met1_enclosure_via.relaxed,
                              r.mcon_size.relaxed + 2 * r.met1_enclosure_mcon.relaxed);
  return r.via_size.relaxed + 2 * r.met2_enclosure_via.relaxed;
}
Coord spacing(const tech::Rules& r, int l) {
  return l == 0 ? r.li1_spacing.relaxed : l == 1 ? r.met1_spacing.relaxed : r.met2_spacing.relaxed;
}
// Half height of the pad a cut gets on layer l (end enclosure in y).
Coord pad_half(const tech::Rules& r, int l, int cut) {
  if (l == 0) return wire_w(r, 0) / 2;
  if (cut == 0) return r.mcon_size.relaxed / 2 + r.met1_enclosure_mcon_end.relaxed;
  return r.via_size.relaxed / 2 + (l == 1 ? r.met1_enclosure_via_end.relaxed : r.met2_enclosure_via_end.relaxed);
}
Coord max_pad_half(const tech::Rules& r, int l) {
  if (l == 0) return wire_w(r, 0) / 2;
  return std::max(pad_half(r, l, 0), pad_half(r, l, 1));
}
double distance(const Rect& a, const Rect& b) {
  Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  return std::sqrt(double(dx) * dx + double(dy) * dy);
}
}  // namespace

Coord min_pitch_x(const tech::Rules& r) {
  return std::max(wire_w(r, 0) + r.li1_spacing.relaxed, std::max(wire_w(r, 1) + r.met1_spacing.relaxed,
                                                                 wire_w(r, 2) + r.met2_spacing.relaxed));
}
// A pad next to a wire; two vertically adjacent via pads are kept apart by the router itself.
Coord min_pitch_y(const tech::Rules& r) {
  Coord m = wire_w(r, 0) + r.li1_spacing.relaxed;
  for (int l = 1; l < kLayers; ++l) m = std::max(m, max_pad_half(r, l) + wire_w(r, l) / 2 + spacing(r, l));
  return m;
}

GridRouter::GridRouter(const tech::Rules& r, GridSpec g) : r_(r), g_(g) {
  if (g.pitch_x < min_pitch_x(r) || g.pitch_y < min_pitch_y(r))
    throw std::runtime_error("routing grid pitch below the relaxed rules (" + r.met1_spacing.id + ")");
}

void GridRouter::add_fixed(const Fixed& f) { fixed_.push_back(f); }

int GridRouter::net(const std::string& n) {
  auto it = net_id_.find(n);
  if (it != net_id_.end()) return it->second;
  int id = static_cast<int>(nets_.size());
  nets_.push_back(n);
  net_id_[n] = id;
  terminals_.emplace_back();
  return id;
}

Rect GridRouter::node_rect(int l, int i, int j) const {
  Coord cx = g_.x0 + i * g_.pitch_x, cy = g_.y0 + j * g_.pitch_y;
  Coord w = wire_w(r_, l);
  return {cx - w / 2, cy - max_pad_half(r_, l), cx + w / 2, cy + max_pad_half(r_, l)};
}

Rect GridRouter::edge_rect(int l, int i, int j, bool horizontal) const {
  Coord cx = g_.x0 + i * g_.pitch_x, cy = g_.y0 + j * g_.pitch_y;
  Coord h = wire_w(r_, l) / 2;
  if (horizontal) return {cx, cy - h, cx + g_.pitch_x, cy + h};
  return {cx - h, cy, cx + h, cy + g_.pitch_y};
}

void GridRouter::prepare() {
  int n = kLayers * g_.cols * g_.rows;
  owner_.assign(n, -1);
  via_.assign(n, -1);
  node_near_.assign(n, {});
  edge_near_.assign(2 * n, {});
  for (auto& f : fixed_) {
    int l = -1;
    for (int k = 0; k < kLayers; ++k)
      if (kLayer[k] == f.layer) l = k;
    if (l < 0) continue;
    int id = f.net.empty() ? -2 : net(f.net);
    std::set<int> touched;
    for (int i = 0; i < g_.cols; ++i)
      for (int j = 0; j < g_.rows; ++j) {
        Rect nr = node_rect(l, i, j);
        if (nr.overlaps(f.rect) && id >= 0) {
          terminals_[id].push_back({l, i, j});
          node_near_[idx(l, i, j)].push_back(id);
        } else if (distance(nr, f.rect) < spacing(r_, l) || nr.overlaps(f.rect)) {
          node_near_[idx(l, i, j)].push_back(id == -2 ? -2 : -3 - id);  // near but not touching: blocks all
        }
        for (int h = 0; h < 2; ++h) {
          if ((h == 0 && i + 1 >= g_.cols) || (h == 1 && j + 1 >= g_.rows)) continue;
          Rect er = edge_rect(l, i, j, h == 0);
          if (distance(er, f.rect) < spacing(r_, l) && !(er.overlaps(f.rect) && id >= 0))
            edge_near_[2 * idx(l, i, j) + h].push_back(-2);
          else if (er.overlaps(f.rect))
            edge_near_[2 * idx(l, i, j) + h].push_back(id);
        }
      }
  }
  // A node is pre-owned by the single net it touches; anything else near it blocks it.
  for (int k = 0; k < n; ++k) {
    auto& v = node_near_[k];
    if (v.empty()) continue;
    int own = v[0];
    bool mixed = false;
    for (int x : v) mixed |= x != own;
    owner_[k] = (own >= 0 && !mixed) ? own : -2;
  }
  for (auto& t : terminals_) {  // drop terminal nodes that turned out blocked
    t.erase(std::remove_if(t.begin(), t.end(), [&](const Node& nd) { return owner_[idx(nd.l, nd.i, nd.j)] < 0; }), t.end());
  }
}

bool GridRouter::node_ok(int n, int l, int i, int j) const {
  if (i < 0 || j < 0 || i >= g_.cols || j >= g_.rows) return false;
  int o = owner_[idx(l, i, j)];
  return o == -1 || o == n;
}

bool GridRouter::edge_ok(int n, int l, int i, int j, bool horizontal) const {
  // Normalise to the lower-left node of the edge.
  if (i < 0 || j < 0) return false;
  for (int x : edge_near_[2 * idx(l, i, j) + (horizontal ? 0 : 1)])
    if (x != n) return false;
  return true;
}

bool GridRouter::cut_ok(int n, int l, int i, int j) const {
  if (!node_ok(n, l, i, j) || !node_ok(n, l + 1, i, j)) return false;
  if (l == 1)  // via pads elongated in y: no other net's via directly above or below
    for (int dj : {-1, 1}) {
      int jj = j + dj;
      if (jj < 0 || jj >= g_.rows) continue;
      int v = via_[idx(1, i, jj)];
      if (v >= 0 && v != n) return false;
    }
  return true;
}

bool GridRouter::route_net(int n) {
  auto& terms = terminals_[n];
  if (terms.empty()) return true;
  // Group terminal nodes: nodes of one fixed shape form one terminal.
  std::vector<std::vector<Node>> groups;
  for (auto& f : fixed_) {
    if (f.net != nets_[n]) continue;
    int l = -1;
    for (int k = 0; k < kLayers; ++k)
      if (kLayer[k] == f.layer) l = k;
    if (l < 0) continue;
    std::vector<Node> g;
    for (auto& t : terms)
      if (t.l == l && node_rect(l, t.i, t.j).overlaps(f.rect)) g.push_back(t);
    if (g.empty()) throw std::runtime_error("net " + nets_[n] + ": a terminal reaches no routing grid node");
    groups.push_back(g);
  }
  if (groups.size() < 2) return true;
  int N = kLayers * g_.cols * g_.rows;
  std::vector<char> in_tree(N, 0);
  for (auto& t : groups[0]) in_tree[idx(t.l, t.i, t.j)] = 1;
  std::vector<char> done(groups.size(), 0);
  done[0] = 1;
  for (size_t left = groups.size() - 1; left > 0; --left) {
    std::vector<int> target(N, -1);
    for (size_t gi = 0; gi < groups.size(); ++gi)
      if (!done[gi])
        for (auto& t : groups[gi]) target[idx(t.l, t.i, t.j)] = static_cast<int>(gi);
    std::vector<int> dist(N, 1 << 30), prev(N, -1);
    using QI = std::pair<int, int>;
    std::priority_queue<QI, std::vector<QI>, std::greater<QI>> q;
    for (int k = 0; k < N; ++k)
      if (in_tree[k]) { dist[k] = 0; q.push({0, k}); }
    int hit = -1;
    while (!q.empty()) {
      auto [d, k] = q.top();
      q.pop();
      if (d != dist[k]) continue;
      if (target[k] >= 0 && !in_tree[k]) { hit = k; break; }
      int l = k / (g_.cols * g_.rows), rem = k % (g_.cols * g_.rows), i = rem / g_.rows, j = rem % g_.rows;
      auto relax = [&](int k2, int c) {
        if (d + c < dist[k2]) { dist[k2] = d + c; prev[k2] = k; q.push({d + c, k2}); }
      };
      const int hcost[kLayers] = {4, 2, 1}, vcost[kLayers] = {4, 1, 2};
      if (node_ok(n, l, i + 1, j) && edge_ok(n, l, i, j, true)) relax(idx(l, i + 1, j), hcost[l]);
      if (node_ok(n, l, i - 1, j) && edge_ok(n, l, i - 1, j, true)) relax(idx(l, i - 1, j), hcost[l]);
      if (node_ok(n, l, i, j + 1) && edge_ok(n, l, i, j, false)) relax(idx(l, i, j + 1), vcost[l]);
      if (node_ok(n, l, i, j - 1) && edge_ok(n, l, i, j - 1, false)) relax(idx(l, i, j - 1), vcost[l]);
      if (l + 1 < kLayers && cut_ok(n, l, i, j)) relax(idx(l + 1, i, j), 3);
      if (l > 0 && cut_ok(n, l - 1, i, j)) relax(idx(l - 1, i, j), 3);
    }
    if (hit < 0) return false;
    done[target[hit]] = 1;
    for (auto& t : groups[target[hit]]) in_tree[idx(t.l, t.i, t.j)] = 1;
    auto dec = [&](int x, int& l, int& i, int& j) {
      l = x / (g_.cols * g_.rows);
      int rem = x % (g_.cols * g_.rows);
      i = rem / g_.rows;
      j = rem % g_.rows;
    };
    for (int k = hit; prev[k] >= 0; k = prev[k]) {
      int p = prev[k];
      int l1, i1, j1, l2, i2, j2;
      dec(k, l1, i1, j1);
      dec(p, l2, i2, j2);
      owner_[k] = owner_[p] = n;
      in_tree[k] = in_tree[p] = 1;
      if (l1 == l2) {
        segs_.push_back({l1, std::min(i1, i2), std::min(j1, j2), std::max(i1, i2), std::max(j1, j2), n});
      } else {
        int lc = std::min(l1, l2);
        cuts_.push_back({lc, i1, j1, n});
        via_[idx(lc, i1, j1)] = n;
      }
    }
  }
  return true;
}

void GridRouter::route(const std::vector<std::string>& skip) {
  prepare();
  std::vector<int> order;
  for (size_t n = 0; n < nets_.size(); ++n)
    if (std::find(skip.begin(), skip.end(), nets_[n]) == skip.end()) order.push_back(static_cast<int>(n));
  const std::vector<int> base_owner = owner_;
  for (int attempt = 0; attempt < 60; ++attempt) {
    owner_ = base_owner;
    via_.assign(via_.size(), -1);
    segs_.clear();
    cuts_.clear();
    int failed = -1;
    for (size_t k = 0; k < order.size(); ++k)
      if (!route_net(order[k])) { failed = static_cast<int>(k); break; }
    if (failed < 0) {
      add_second_cuts();
      return;
    }
    // Rip up and route the net that failed first.
    int f = order[failed];
    order.erase(order.begin() + failed);
    order.insert(order.begin(), f);
    if (attempt == 59) throw std::runtime_error("could not route net " + nets_[f]);
  }
}

void GridRouter::add_second_cuts() {
  std::vector<Cut> added;
  for (auto& c : cuts_) {
    bool paired = false;
    for (auto& a : added) paired |= a.l == c.l && a.net == c.net && std::abs(a.i - c.i) + std::abs(a.j - c.j) == 1;
    for (auto& a : cuts_) paired |= &a != &c && a.l == c.l && a.net == c.net && std::abs(a.i - c.i) + std::abs(a.j - c.j) == 1;
    if (paired) continue;
    const int di[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
    for (int k = 0; k < 4; ++k) {
      int i2 = c.i + di[k], j2 = c.j + dj[k];
      if (!cut_ok(c.net, c.l, i2, j2)) continue;
      int ei = std::min(c.i, i2), ej = std::min(c.j, j2);
      bool h = dj[k] == 0;
      if (!edge_ok(c.net, c.l, ei, ej, h) || !edge_ok(c.net, c.l + 1, ei, ej, h)) continue;
      owner_[idx(c.l, i2, j2)] = owner_[idx(c.l + 1, i2, j2)] = c.net;
      via_[idx(c.l, i2, j2)] = c.net;
      segs_.push_back({c.l, ei, ej, std::max(c.i, i2), std::max(c.j, j2), c.net});
      segs_.push_back({c.l + 1, ei, ej, std::max(c.i, i2), std::max(c.j, j2), c.net});
      added.push_back({c.l, i2, j2, c.net});
      break;
    }
  }
  cuts_.insert(cuts_.end(), added.begin(), added.end());
}

int GridRouter::single_cut_vias() const {
  int n = 0;
  for (auto& c : cuts_) {
    bool paired = false;
    for (auto& a : cuts_) paired |= &a != &c && a.l == c.l && a.net == c.net && std::abs(a.i - c.i) + std::abs(a.j - c.j) == 1;
    n += !paired;
  }
  return n;
}

void GridRouter::draw(geom::Cell& c) const {
  auto centre = [&](int i, int j) { return geom::Point{g_.x0 + i * g_.pitch_x, g_.y0 + j * g_.pitch_y}; };
  std::set<std::tuple<int, int, int>> drawn;
  auto node = [&](int l, int i, int j) {
    if (!drawn.insert({l, i, j}).second) return;
    auto p = centre(i, j);
    Coord w = wire_w(r_, l);
    c.add_rect(kLayer[l], Rect::centered(p.x, p.y, w, w));
  };
  for (auto& s : segs_) {
    auto a = centre(s.i0, s.j0), b = centre(s.i1, s.j1);
    Coord h = wire_w(r_, s.l) / 2;
    c.add_rect(kLayer[s.l], {a.x - h, a.y - h, b.x + h, b.y + h});
    node(s.l, s.i0, s.j0);
    node(s.l, s.i1, s.j1);
  }
  for (auto& cut : cuts_) {
    auto p = centre(cut.i, cut.j);
    for (int l : {cut.l, cut.l + 1}) {
      Coord w = wire_w(r_, l), ph = pad_half(r_, l, cut.l);
      c.add_rect(kLayer[l], {p.x - w / 2, p.y - ph, p.x + w / 2, p.y + ph});
    }
    Coord s = cut.l == 0 ? r_.mcon_size.relaxed : r_.via_size.relaxed;
    c.add_rect(kCut[cut.l], Rect::centered(p.x, p.y, s, s));
  }
}

}  // namespace rudet::route
