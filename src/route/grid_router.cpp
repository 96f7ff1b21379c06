#include "route/grid_router.hpp"
#include "geom/region.hpp"
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <cstdint>
#include <functional>
#include <iterator>
#include <type_traits>
#include <set>
#include <stdexcept>

namespace rudet::route {

namespace {
constexpr int kLayers = 3;  // li1, met1, met2
const Layer kLayer[kLayers] = {Layer::li1, Layer::met1, Layer::met2};
const Layer kCut[2] = {Layer::mcon, Layer::via};
// Search costs beyond the moves' own (build_arcs): a via where a neighbour could take its
// second cut, a via where none could, and a step onto another net's node in a soft search.
constexpr int kViaCost = 3, kLoneViaCost = 8, kForeignCost = 40;
// The cost of entering a node a net may not use: a distance plus it is never below an unreached
// node's (1 << 30), and no sum of it overflows.
constexpr int kClosed = 1 << 30;

Coord spacing(const tech::Rules& r, int l) {
  return l == 0 ? r.li1_spacing.relaxed : l == 1 ? r.met1_spacing.relaxed : r.met2_spacing.relaxed;
}
}  // namespace

// Wire widths and cut pads.  Wide style (slices): every wire is as wide as a via pad and pads
// are elongated in y.  Thin style (row cells, more tracks): wires at the relaxed minimum width,
// pads only where a cut is, elongated in y (so that cuts fit in neighbouring columns of one
// row, as over the kit's contact columns).
GridRouter::Style GridRouter::style_of(const tech::Rules& r, bool thin) {
  Style st;
  Coord li_pad = r.mcon_size.relaxed / 2 + r.li1_enclosure_mcon.relaxed;
  Coord via_h = r.via_size.relaxed / 2, mcon_h = r.mcon_size.relaxed / 2;
  Coord m1v_all = via_h + r.met1_enclosure_via.relaxed, m1v_end = via_h + r.met1_enclosure_via_end.relaxed;
  Coord m2v_all = via_h + r.met2_enclosure_via.relaxed, m2v_end = via_h + r.met2_enclosure_via_end.relaxed;
  Coord m1c_all = mcon_h + r.met1_enclosure_mcon.relaxed, m1c_end = mcon_h + r.met1_enclosure_mcon_end.relaxed;
  if (thin) {
    st.wire[0] = r.li1_width.relaxed;
    st.wire[1] = r.met1_width.relaxed;
    st.wire[2] = r.met2_width.relaxed;
    st.pad[1][0] = {m1c_all, m1c_end};
    st.pad[1][1] = {m1v_all, m1v_end};
    st.pad[2][1] = {m2v_all, m2v_end};
  } else {
    st.wire[0] = 2 * li_pad;
    st.wire[1] = 2 * std::max(m1v_all, m1c_all);
    st.wire[2] = 2 * m2v_all;
    st.pad[1][0] = {st.wire[1] / 2, m1c_end};
    st.pad[1][1] = {st.wire[1] / 2, m1v_end};
    st.pad[2][1] = {st.wire[2] / 2, m2v_end};
  }
  st.pad[0][0] = {li_pad, li_pad};
  st.pad[0][1] = st.pad[2][0] = {0, 0};  // no such cut on that layer
  for (int l = 0; l < kLayers; ++l) {
    st.foot[l] = {st.wire[l] / 2, st.wire[l] / 2};
    for (int c = 0; c < 2; ++c) {
      st.foot[l].hx = std::max(st.foot[l].hx, st.pad[l][c].hx);
      st.foot[l].hy = std::max(st.foot[l].hy, st.pad[l][c].hy);
    }
  }
  return st;
}

namespace {
double distance(const Rect& a, const Rect& b) {
  Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  return std::sqrt(double(dx) * dx + double(dy) * dy);
}
}  // namespace

// A pad next to a wire, or two wires; two pads side by side are kept apart by the router itself.
Coord min_pitch_x(const tech::Rules& r, bool thin) {
  auto st = GridRouter::style_of(r, thin);
  Coord m = 0;
  for (int l = 0; l < kLayers; ++l) m = std::max(m, st.foot[l].hx + st.wire[l] / 2 + spacing(r, l));
  return m;
}
Coord min_pitch_y(const tech::Rules& r, bool thin) {
  auto st = GridRouter::style_of(r, thin);
  Coord m = 0;
  for (int l = 0; l < kLayers; ++l) m = std::max(m, st.foot[l].hy + st.wire[l] / 2 + spacing(r, l));
  return m;
}

GridRouter::GridRouter(const tech::Rules& r, GridSpec g) : r_(r), g_(g), st_(style_of(r, g.thin)) {
  if (g.pitch_x < min_pitch_x(r, g.thin) || g.pitch_y < min_pitch_y(r, g.thin))
    throw std::runtime_error("routing grid pitch below the relaxed rules (" + r.met1_spacing.id + ")");
  find_pad_clashes();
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
  return {cx - st_.foot[l].hx, cy - st_.foot[l].hy, cx + st_.foot[l].hx, cy + st_.foot[l].hy};
}

Rect GridRouter::edge_rect(int l, int i, int j, bool horizontal) const {
  Coord cx = g_.x0 + i * g_.pitch_x, cy = g_.y0 + j * g_.pitch_y;
  Coord h = st_.wire[l] / 2;
  if (horizontal) return {cx, cy - h, cx + g_.pitch_x, cy + h};
  return {cx - h, cy, cx + h, cy + g_.pitch_y};
}

void GridRouter::prepare() {
  int n = kLayers * g_.cols * g_.rows;
  owner_.assign(n, -1);
  via_.assign(n, -1);
  node_near_.assign(n, {});
  edge_net_.assign(2 * n, -1);
  // What the shapes near an edge leave of it: -1 open, a net id (only that net), -2 closed.
  auto edge_near = [&](int e, int x) { edge_net_[e] = edge_net_[e] == -1 ? x : edge_net_[e] == x ? x : -2; };
  for (auto& f : fixed_) {
    int l = -1;
    for (int k = 0; k < kLayers; ++k)
      if (kLayer[k] == f.layer) l = k;
    if (l < 0) continue;
    int id = f.net.empty() ? -2 : net(f.net);
    // Only the nodes whose squares or edges (which reach a pitch on) come within the spacing of
    // the shape, in the same order as the whole grid's.
    const Coord sp = spacing(r_, l), reach_x = std::max(st_.foot[l].hx, st_.wire[l] / 2),
                reach_y = std::max(st_.foot[l].hy, st_.wire[l] / 2);
    auto first_index = [](Coord from, Coord pitch) { return from <= 0 ? 0 : int(from / pitch); };
    auto last_index = [](Coord to, Coord pitch, int count) { return to < 0 ? -1 : std::min(count - 1, int(to / pitch) + 1); };
    const int i0 = first_index(f.rect.x0 - sp - g_.pitch_x - reach_x - g_.x0, g_.pitch_x);
    const int i1 = last_index(f.rect.x1 + sp + reach_x - g_.x0, g_.pitch_x, g_.cols);
    const int j0 = first_index(f.rect.y0 - sp - g_.pitch_y - reach_y - g_.y0, g_.pitch_y);
    const int j1 = last_index(f.rect.y1 + sp + reach_y - g_.y0, g_.pitch_y, g_.rows);
    for (int i = i0; i <= i1; ++i)
      for (int j = j0; j <= j1; ++j) {
        Rect nr = node_rect(l, i, j);
        if (nr.overlaps(f.rect) && id >= 0) {
          terminals_[id].push_back({l, i, j});
          node_near_[idx(l, i, j)].push_back(id);
        } else if (distance(nr, f.rect) < spacing(r_, l) || nr.overlaps(f.rect)) {
          // Near but not touching: only the shape's own net may use the node (draw() then
          // fills the gap to the shape); a blocker shape closes it to every net.
          node_near_[idx(l, i, j)].push_back(id == -2 ? -2 : -3 - id);
        }
        for (int h = 0; h < 2; ++h) {
          if ((h == 0 && i + 1 >= g_.cols) || (h == 1 && j + 1 >= g_.rows)) continue;
          Rect er = edge_rect(l, i, j, h == 0);
          if (distance(er, f.rect) < spacing(r_, l) && !(er.overlaps(f.rect) && id >= 0))
            edge_near(2 * idx(l, i, j) + h, -2);
          else if (er.overlaps(f.rect))
            edge_near(2 * idx(l, i, j) + h, id);
        }
      }
  }
  // A node is pre-owned by the single net it touches or comes near; a node near two nets, or
  // near a blocker, is closed.
  for (int k = 0; k < n; ++k) {
    auto& v = node_near_[k];
    if (v.empty()) continue;
    auto net_of = [](int x) { return x >= 0 ? x : x <= -3 ? -3 - x : -2; };
    int own = net_of(v[0]);
    bool mixed = false;
    for (int x : v) mixed |= net_of(x) != own;
    owner_[k] = (own >= 0 && !mixed) ? own : -2;
  }
  fixed_of_.assign(kLayers * nets_.size(), {});
  for (size_t fi = 0; fi < fixed_.size(); ++fi) {
    const Fixed& f = fixed_[fi];
    for (int l = 0; l < kLayers; ++l)
      if (kLayer[l] == f.layer && !f.net.empty()) fixed_of_[l * nets_.size() + net_id_.at(f.net)].push_back(static_cast<int>(fi));
  }
  for (auto& t : terminals_) {  // drop terminal nodes that turned out blocked
    t.erase(std::remove_if(t.begin(), t.end(), [&](const Node& nd) { return owner_[idx(nd.l, nd.i, nd.j)] < 0; }), t.end());
  }
}

bool GridRouter::node_ok(int n, int l, int i, int j) const {
  if (i < 0 || j < 0 || i >= g_.cols || j >= g_.rows) return false;
  int k = idx(l, i, j);
  int o = owner_[k];
  return o == -1 || o == n || foreign(n, k);
}

bool GridRouter::edge_ok(int n, int l, int i, int j, bool horizontal) const {
  // Normalise to the lower-left node of the edge.
  if (i < 0 || j < 0) return false;
  int e = edge_net_[2 * idx(l, i, j) + (horizontal ? 0 : 1)];
  return e == -1 || e == n;
}

// Pads of cuts on the same metal layer in neighbouring nodes must keep their spacing.  Whether
// a cut of type t (0 mcon, 1 via) in the neighbour in direction d is too close to a cut of type
// l here depends only on the style and the pitches, so it is worked out once: {d, t} in
// pad_clashes_[l].
void GridRouter::find_pad_clashes() {
  const int di4[4] = {1, -1, 0, 0};
  for (int l = 0; l < 2; ++l)
    for (int d = 0; d < 4; ++d) {
      int di = di4[d];
      unsigned mask = 0;
      for (int L : {l, l + 1}) {
        if (L == 0) continue;  // li1 pads fit the grid
        const PadDim& me = st_.pad[L][l];
        for (int t = 0; t < 2; ++t) {  // cut types that have a pad on L: mcon (t=0) on met1, via (t=1)
          if (st_.pad[L][t].hx == 0 || (t == 0 && L != 1) || (t == 1 && L < 1)) continue;
          Coord need = di ? me.hx + st_.pad[L][t].hx : me.hy + st_.pad[L][t].hy;
          if ((di ? g_.pitch_x : g_.pitch_y) < need + spacing(r_, L)) mask |= 1u << t;
        }
      }
      for (int t = 0; t < 2; ++t)
        if (mask >> t & 1) pad_clashes_[l].push_back({d, t});
    }
}

bool GridRouter::cut_ok(int n, int l, int i, int j) const {
  if (!node_ok(n, l, i, j) || !node_ok(n, l + 1, i, j)) return false;
  if (soft_) return true;  // routed cuts can all be ripped up (they become victims)
  const int c = cut_net_[idx(l, i, j)];
  return c == -1 || c == n;
}

namespace {
// Who may use something two others' claims decide (each -1 anyone, a net id only that net, -2
// no one): -1 anyone, the one net both allow, or -2.
int only_net(int a, int b) { return a == -1 ? b : b == -1 || b == a ? a : -2; }
}  // namespace

// The nets of the cuts whose pads would clash with a cut from the node q up.
int GridRouter::clashing_net_at(int q) const {
  int net = -1;
  for (int a = clash_begin_[q]; a < clash_begin_[q + 1]; ++a) net = only_net(net, via_[clash_cuts_[a]]);
  return net;
}

// Which cuts clash with which (see find_pad_clashes), as lists both ways: for each cut node q,
// the cut nodes whose cuts would clash with one at q (clash_cuts_), and the cut nodes whose
// lists hold q (clashed_by_).
void GridRouter::list_clashing_cuts() {
  const int plane = g_.cols * g_.rows, cut_nodes = (kLayers - 1) * plane;
  std::vector<std::vector<int>> by(cut_nodes);
  clash_begin_.assign(cut_nodes + 1, 0);
  clash_cuts_.clear();
  for (int q = 0; q < cut_nodes; ++q) {
    clash_begin_[q] = static_cast<int>(clash_cuts_.size());
    for (const PadClash& c : pad_clashes_[q / plane])
      if (const int p2 = pos_nb_[4 * (q % plane) + c.direction]; p2 >= 0) {
        clash_cuts_.push_back(c.cut_layer * plane + p2);
        by[c.cut_layer * plane + p2].push_back(q);
      }
  }
  clash_begin_.back() = static_cast<int>(clash_cuts_.size());
  clashed_by_begin_.assign(cut_nodes + 1, 0);
  clashed_by_.clear();
  for (int k = 0; k < cut_nodes; ++k) {
    clashed_by_begin_[k] = static_cast<int>(clashed_by_.size());
    clashed_by_.insert(clashed_by_.end(), by[k].begin(), by[k].end());
  }
  clashed_by_begin_.back() = static_cast<int>(clashed_by_.size());
}

// What keeps a cut from layer l up at the node k of that layer from the nets (see cut_net_): the
// owners of the two nodes it joins and the nets of the cuts whose pads would clash with its own.
void GridRouter::update_cut_net(int k) {
  const int plane = g_.cols * g_.rows;
  cut_net_[k] = only_net(only_net(owner_[k], owner_[k + plane]), clashing_net_[k]);
}

// What entering node k costs a hard and a soft search while net owns it (see entry_cost_).
void GridRouter::set_entry_costs(int k, int net) {
  entry_cost_[0][k] = net == -1 ? hist_[k] : kClosed;
  entry_cost_[1][k] = net == -1 ? hist_[k] : net >= 0 && base_owner_[k] == -1 ? hist_[k] + kForeignCost : kClosed;
}

// Owner and cut changes, with the cut summaries they touch.
void GridRouter::set_owner(int k, int net) {
  if (owner_[k] == net) return;
  owner_[k] = net;
  set_entry_costs(k, net);
  const int plane = g_.cols * g_.rows, l = k / plane;
  if (l + 1 < kLayers) update_cut_net(k);
  if (l > 0) update_cut_net(k - plane);
}

void GridRouter::set_via(int k, int net) {
  if (via_[k] == net) return;
  via_[k] = net;
  for (int a = clashed_by_begin_[k]; a < clashed_by_begin_[k + 1]; ++a) {
    const int q = clashed_by_[a];
    clashing_net_[q] = clashing_net_at(q);
    update_cut_net(q);
  }
}

// Terminal groups of a net: the grid nodes of each of its fixed shapes (one group per shape),
// worked out once (fixed shapes and terminals do not change while routing).
const std::vector<std::vector<int>>& GridRouter::groups_of(int n) {
  if (groups_.size() < nets_.size()) groups_.resize(nets_.size());
  auto& gs = groups_[n];
  if (gs.ready) return gs.nodes;
  for (auto& f : fixed_) {
    if (f.net != nets_[n]) continue;
    int l = -1;
    for (int k = 0; k < kLayers; ++k)
      if (kLayer[k] == f.layer) l = k;
    if (l < 0) continue;
    std::vector<int> g;
    for (auto& t : terminals_[n])
      if (t.l == l && node_rect(l, t.i, t.j).overlaps(f.rect)) g.push_back(idx(t.l, t.i, t.j));
    if (g.empty()) throw std::runtime_error("net " + nets_[n] + ": a terminal reaches no routing grid node");
    gs.nodes.push_back(g);
  }
  gs.ready = true;
  return gs.nodes;
}

bool GridRouter::route_net(int n) {
  // A search enters the net's own nodes as free ones: open them while it runs (the nodes a hard
  // search claims are tree nodes at distance 0, which no step improves, so closing them as they
  // are claimed changes nothing), and close them all again after.
  auto own_entry_costs = [&](bool open) {
    for (const std::vector<int>* nodes : {&base_nodes_[n], &claimed_[n]})
      for (int k : *nodes)
        if (owner_[k] == n) {
          if (open) entry_cost_[0][k] = entry_cost_[1][k] = hist_[k];
          else set_entry_costs(k, n);
        }
  };
  own_entry_costs(true);
  const bool routed = connect(n);
  own_entry_costs(false);
  return routed;
}

bool GridRouter::connect(int n) {
  if (terminals_[n].empty()) return true;
  const auto& groups = groups_of(n);
  if (groups.size() < 2) return true;
  const int N = kLayers * g_.cols * g_.rows;
  const int plane = g_.cols * g_.rows;
  std::vector<char>& in_tree = in_tree_;
  std::vector<int>& tree = tree_;        // the nodes with in_tree set, in the order they joined
  std::vector<int>& sources = sources_;  // tree nodes not yet started from
  in_tree.assign(N, 0);
  tree.clear();
  sources.clear();
  auto join = [&](int k) {
    if (!in_tree[k]) {
      in_tree[k] = 1;
      tree.push_back(k);
      sources.push_back(k);
    }
  };
  for (int t : groups[0]) join(t);
  std::vector<char> done(groups.size(), 0);
  done[0] = 1;
  std::vector<int>& target = target_;
  target.resize(N, -1);  // each search sets its targets and clears them again
  // Distances start unreached (1 << 30) for each route_net.
  dist_.resize(N);
  std::fill(dist_.begin(), dist_.end(), 1 << 30);
  // The searches of one route_net share their distances: the next search starts from the nodes
  // that joined the tree (distance 0) and from the frontier the last one left (pending, by
  // distance).  A hard search's graph is the same for each terminal the net joins:
  // the nodes and cuts it claims are its own, and only other nets' block it.  A soft search
  // raises the history of its path's nodes, but they join the tree, and a step into a tree node
  // never shortens a path, so no distance the next search needs changes either.  Distances below
  // the hit are the same as a search from scratch would find, and the path is read from them
  // with the tie rule of a search from scratch (see pred below), so the result is the same.
  pending_.clear();
  for (size_t left = groups.size() - 1; left > 0; --left) {
    for (size_t gi = 0; gi < groups.size(); ++gi)
      if (!done[gi])
        for (int t : groups[gi]) target[t] = static_cast<int>(gi);
    path_.clear();
    // The frontier: a ring of buckets by distance.  One step costs at most the dearest move or
    // via, kForeignCost and the highest history, so all live entries fit in the ring at once
    // (sized per search: a soft search raises the history).  A bucket is complete when its turn
    // comes (every step costs at least 1).  The order its nodes leave in does not change any
    // distance up to the hit, only which targets tie: the hit is the least of the targets in its
    // bucket, as in the (distance, node index) order of a priority queue.
    const int max_step = max_base_step_ + kForeignCost + hist_max_;
    size_t ring = 64;
    while (ring <= size_t(max_step)) ring *= 2;
    if (buckets_.size() < ring) buckets_.resize(ring);
    const size_t mask = ring - 1;
    // Which buckets of the ring hold entries, one bit each, to step over empty distances (all
    // are empty between searches).
    const size_t words = ring / 64;
    if (occupied_.size() != words) occupied_.assign(words, 0);
    std::uint64_t* occupied = occupied_.data();
    // One search, compiled apart for the hard and the soft kind (no test of which per step).
    auto search = [&, n, plane, mask, words, occupied](auto soft_search) -> int {
      // Raw views of the state: nothing here changes it but the search's own arrays, and local
      // pointers (and the copies of n, plane, mask, words and occupied above) let the compiler
      // keep them in registers instead of reloading them after every store.
      std::vector<int>* buckets = buckets_.data();
      const int* node_l = node_l_.data();
      constexpr bool soft = decltype(soft_search)::value;
      const int* entry_cost = entry_cost_[soft].data();
      const char* tree_mark = in_tree.data();
      const int* target_of = target.data();
      int* dist_v = dist_.data();
      const int* cut_net = cut_net_.data();
      auto dist = [&](int k) { return dist_v[k]; };
      // A node open to this net (free, its own, or another net's in a soft search).
      auto open = [&](int k2) { return entry_cost[k2] < kClosed; };
      const int* pos_nb = pos_nb_.data();
      // cut_ok with the state above, for the node at position pos of layer lc: in a soft search
      // both nodes open (routed cuts can all be ripped up), in a hard one as cut_net_ says.
      auto cut_here = [&](int lc, int pos) {
        if (soft) return open(lc * plane + pos) && open((lc + 1) * plane + pos);
        const int c = cut_net[lc * plane + pos];
        return c == -1 || c == n;
      };
      // A via costs more where no neighbour could take its second cut (yield).
      auto via_cost = [&](int lc, int pos) {
        for (int dd = 0; dd < 4; ++dd) {
          int p2 = pos_nb[4 * pos + dd];
          if (p2 >= 0 && cut_here(lc, p2)) return kViaCost;
        }
        return kLoneViaCost;
      };
      size_t queued = 0;
      auto push = [&](int d, int k) {
        size_t slot = size_t(d) & mask;
        buckets[slot].push_back(k);
        occupied[slot >> 6] |= std::uint64_t(1) << (slot & 63);
        ++queued;
      };
      auto empty_slot = [&](int d) {
        size_t slot = size_t(d) & mask;
        buckets[slot].clear();
        occupied[slot >> 6] &= ~(std::uint64_t(1) << (slot & 63));
      };
      // The least distance from d on whose bucket holds entries (some must; all lie within
      // max_step of d, so the ring's order is theirs).
      auto next_occupied = [&](int d) {
        size_t slot = size_t(d) & mask, w = slot >> 6;
        std::uint64_t bits = occupied[w] & (~std::uint64_t(0) << (slot & 63));
        for (size_t step = 0; !bits; ++step) {
          w = (w + 1) % words;
          bits = occupied[w];
          if (step > words) throw std::logic_error("router frontier lost its entries");
        }
        size_t found = w * 64 + size_t(__builtin_ctzll(bits));
        return d + int((found - slot) & mask);
      };
      for (int k : sources) {
        dist_v[k] = 0;
        push(0, k);
      }
      sources.clear();
      const std::vector<std::uint64_t>& pending = pending_;  // (distance << 32 | node), by distance
      size_t pi = 0;
      const Arc* arcs = arcs_.data();
      int hit = -1, d = 0;
      size_t first_target = 0;  // where the hit's bucket stopped: from here on none was expanded
      while (hit < 0) {
        if (queued == 0 && pi == pending.size()) break;
        int next = queued ? next_occupied(d) : 1 << 30;
        if (pi < pending.size()) next = std::min(next, int(pending[pi] >> 32));
        d = next;
        while (pi < pending.size() && int(pending[pi] >> 32) == d) {
          push(d, int(pending[pi] & 0xffffffffu));
          ++pi;
        }
        std::vector<int>& bucket = buckets[size_t(d) & mask];
        // Entries pushed now go to other buckets, so this one stays as it is.
        const int* entries = bucket.data();
        const size_t count = bucket.size();
        auto is_target = [&](int k) { return d == dist(k) && target_of[k] >= 0 && !tree_mark[k]; };
        for (size_t bi = 0; bi < count; ++bi) {
          const int k = entries[bi];
          if (d != dist(k)) continue;
          if (is_target(k)) {  // the least target of the bucket is the hit
            hit = k;
            first_target = bi;
            for (size_t b2 = bi + 1; b2 < count; ++b2)
              if (entries[b2] < hit && is_target(entries[b2])) hit = entries[b2];
            break;
          }
          // History: nodes fought over before cost more for everyone, so ripped-up nets detour
          // instead of taking the same path back (negotiated congestion); it is in
          // entry_cost_, with kForeignCost on another net's node in a soft search, and kClosed
          // (no step improves) where the net may not go.
          auto relax = [&](int k2, int c) {
            c += entry_cost[k2];
            if (d + c < dist(k2)) {
              dist_v[k2] = d + c;
              push(d + c, k2);
            }
          };
          const Arc* moves = arcs + kMoves * k;
#pragma GCC unroll 4
          for (int m = 0; m < kMoves; ++m)
            if (moves[m].edge_net == -1 || moves[m].edge_net == n) relax(moves[m].to, moves[m].cost);
          const int l = node_l[k], pos = k - l * plane;
          // A via costs at least kViaCost: when even that cannot improve the node above or
          // below, its neighbours' cut legality need not be asked.
          auto via_to = [&](int k2, int lc) {
            int extra = entry_cost[k2];
            if (d + kViaCost + extra < dist(k2)) relax(k2, via_cost(lc, pos));
          };
          if (l + 1 < kLayers && cut_here(l, pos)) via_to(k + plane, l);
          if (l > 0 && cut_here(l - 1, pos)) via_to(k - plane, l - 1);
        }
        if (hit >= 0) break;
        queued -= count;
        empty_slot(d);
      }
      // What is left of the frontier: the next search starts from it, by distance (the ring is
      // read in distance order; within a distance any order will do, see the ring above).
      std::vector<std::uint64_t>& left_over = pending_spare_;
      left_over.clear();
      for (int dd = d; queued > 0; ++dd) {
        dd = next_occupied(dd);
        auto& bucket = buckets[size_t(dd) & mask];
        for (size_t bi = dd == d && hit >= 0 ? first_target : 0; bi < bucket.size(); ++bi)
          if (hit >= 0 && bucket[bi] != hit && dist(bucket[bi]) == dd) left_over.push_back(std::uint64_t(dd) << 32 | std::uint32_t(bucket[bi]));
        queued -= bucket.size();
        empty_slot(dd);
      }
      if (hit >= 0) {
        std::vector<std::uint64_t>& merged = pending_merged_;
        merged.clear();
        std::merge(left_over.begin(), left_over.end(), pending.begin() + pi, pending.end(), std::back_inserter(merged),
                   [](std::uint64_t a, std::uint64_t b) { return (a >> 32) < (b >> 32); });
        left_over.swap(merged);
        // The path back from the hit: each node's predecessor is, among the nodes one step
        // before it on a shortest path, the one a search from scratch would have reached it
        // from first (least distance, then least index).
        auto pred = [&](int v) {
          const int dv = dist(v);
          if (dv == 0) return -1;
          int best = -1, best_d = 0;
          auto consider = [&](int u, int c) {
            int du = dist(u);
            if (du + c + entry_cost[v] != dv) return;
            if (best < 0 || du < best_d || (du == best_d && u < best)) {
              best = u;
              best_d = du;
            }
          };
          // A move within a layer costs the same both ways (the same edge, the same base cost).
          for (const Arc* a = arcs + kMoves * v; a < arcs + kMoves * (v + 1); ++a)
            if (a->edge_net == -1 || a->edge_net == n) consider(a->to, a->cost);
          const int l = node_l[v], pos = v - l * plane;
          if (l + 1 < kLayers && cut_here(l, pos)) consider(v + plane, via_cost(l, pos));
          if (l > 0 && cut_here(l - 1, pos)) consider(v - plane, via_cost(l - 1, pos));
          return best;
        };
        for (int k = hit; k >= 0; k = pred(k)) path_.push_back(k);
      }
      return hit;
    };
    const int hit = soft_ ? search(std::true_type{}) : search(std::false_type{});
    pending_.swap(pending_spare_);
    auto dist = [&](int k) { return dist_[k]; };
    const int hit_group = hit >= 0 ? target[hit] : -1;
    for (size_t gi = 0; gi < groups.size(); ++gi)
      if (!done[gi])
        for (int t : groups[gi]) target[t] = -1;
    if (hit < 0) {
      if (std::getenv("RUDET_ROUTE_DEBUG") && soft_) {
        for (int k = 0; k < N; ++k)
          if (dist(k) < (1 << 30)) {
            int l = k / (g_.cols * g_.rows), rem = k % (g_.cols * g_.rows);
            std::fprintf(stderr, "reached l%d (%d,%d)\n", l, rem / g_.rows, rem % g_.rows);
          }
      }
      return false;
    }
    done[hit_group] = 1;
    for (int t : groups[hit_group]) join(t);
    auto dec = [&](int x, int& l, int& i, int& j) {
      l = x / (g_.cols * g_.rows);
      int rem = x % (g_.cols * g_.rows);
      i = rem / g_.rows;
      j = rem % g_.rows;
    };
    if (soft_) {
      for (int k : path_) {
        if (foreign(n, k)) {
          victims_.insert(owner_[k]);
          hist_[k] += 4;
          entry_cost_[1][k] += 4;  // another net's node: closed to hard searches
          hist_max_ = std::max(hist_max_, hist_[k]);
        }
        int l = k / (g_.cols * g_.rows), rem = k % (g_.cols * g_.rows), i = rem / g_.rows, j = rem % g_.rows;
        // Cuts of other nets next to this path may clash with its pads: rip them too.
        for (auto [di, dj] : {std::pair{1, 0}, {-1, 0}, {0, 1}, {0, -1}}) {
          int i2 = i + di, j2 = j + dj;
          if (i2 < 0 || j2 < 0 || i2 >= g_.cols || j2 >= g_.rows) continue;
          for (int t = 0; t < 2; ++t) {
            int v = via_[idx(t, i2, j2)];
            if (v >= 0 && v != n) victims_.insert(v);
          }
        }
        (void)l;
      }
      done[hit_group] = 1;
      for (int t : groups[hit_group]) join(t);
      for (int k : path_) join(k);
      continue;
    }
    for (size_t pk = 0; pk + 1 < path_.size(); ++pk) {
      int k = path_[pk], p = path_[pk + 1];
      int l1, i1, j1, l2, i2, j2;
      dec(k, l1, i1, j1);
      dec(p, l2, i2, j2);
      set_owner(k, n);
      set_owner(p, n);
      claimed_[n].push_back(k);
      claimed_[n].push_back(p);
      join(k);
      join(p);
      if (l1 == l2) {
        segs_.push_back({l1, std::min(i1, i2), std::min(j1, j2), std::max(i1, i2), std::max(j1, j2), n});
      } else {
        int lc = std::min(l1, l2);
        cuts_.push_back({lc, i1, j1, n});
        set_via(idx(lc, i1, j1), n);
        claimed_[n].push_back(idx(lc, i1, j1));
      }
    }
  }
  return true;
}

// The grid's moves within a layer with their base costs, and each position's neighbours (for
// cuts), worked out once the fixed shapes are in (the costs depend on base_owner_).
void GridRouter::build_arcs() {
  const int rows = g_.rows, cols = g_.cols, plane = cols * rows, N = kLayers * plane;
  node_l_.resize(N);
  for (int k = 0; k < N; ++k) node_l_[k] = k / plane;
  pos_nb_.assign(4 * plane, -1);
  for (int i = 0; i < cols; ++i)
    for (int j = 0; j < rows; ++j) {
      int pos = i * rows + j;
      if (i + 1 < cols) pos_nb_[4 * pos + 0] = pos + rows;
      if (i > 0) pos_nb_[4 * pos + 1] = pos - rows;
      if (j + 1 < rows) pos_nb_[4 * pos + 2] = pos + 1;
      if (j > 0) pos_nb_[4 * pos + 3] = pos - 1;
    }
  const int hcost[kLayers] = {4, 12, 1}, vcost[kLayers] = {4, 1, 2};
  // kMoves per node, a fixed count so that the search's loop over them unrolls; a move off the
  // grid is closed to every net (edge_net -2).
  const Arc off_grid{0, 0, -2};
  arcs_.clear();
  for (int k = 0; k < N; ++k) {
    int l = k / plane, i = k % plane / rows, j = k % rows;
    // Long met2 runs go where met1 below is closed (no via could land there anyway), so the
    // rows with via access stay free for the nets that need to come up.
    auto h = [&](int ii) {
      if (l != 2) return hcost[l];
      bool access = base_owner_[idx(1, ii, j)] == -1 && base_owner_[idx(1, i, j)] == -1;
      return access ? 3 : 1;
    };
    // Node k +- rows is the x neighbour, k +- 1 the y neighbour; edge 2k (+x) and 2k + 1 (+y).
    arcs_.push_back(i + 1 < cols ? Arc{k + rows, h(i + 1), edge_net_[2 * k]} : off_grid);
    arcs_.push_back(i > 0 ? Arc{k - rows, h(i - 1), edge_net_[2 * (k - rows)]} : off_grid);
    arcs_.push_back(j + 1 < rows ? Arc{k + 1, vcost[l], edge_net_[2 * k + 1]} : off_grid);
    arcs_.push_back(j > 0 ? Arc{k - 1, vcost[l], edge_net_[2 * (k - 1) + 1]} : off_grid);
  }
  max_base_step_ = kLoneViaCost;
  for (const Arc& a : arcs_) max_base_step_ = std::max(max_base_step_, a.cost);
}

void GridRouter::rip_up(int net) {
  // Only the nodes the net claimed while routing can hold its wires or cuts.
  for (int k : claimed_[net]) {
    if (owner_[k] == net && base_owner_[k] == -1) set_owner(k, -1);
    if (via_[k] == net) set_via(k, -1);
  }
  claimed_[net].clear();
  segs_.erase(std::remove_if(segs_.begin(), segs_.end(), [&](const Seg& s) { return s.net == net; }), segs_.end());
  cuts_.erase(std::remove_if(cuts_.begin(), cuts_.end(), [&](const Cut& c) { return c.net == net; }), cuts_.end());
}

void GridRouter::route(const std::vector<std::string>& skip) {
  prepare();
  base_owner_ = owner_;
  build_arcs();
  const int plane = g_.cols * g_.rows;
  cut_net_.assign(owner_.size(), -2);  // the top layer has no cut up
  clashing_net_.assign(owner_.size(), -1);  // no cuts yet
  list_clashing_cuts();
  for (int k = 0; k < (kLayers - 1) * plane; ++k) update_cut_net(k);
  hist_.assign(owner_.size(), 0);
  hist_max_ = 0;
  for (auto& costs : entry_cost_) costs.resize(owner_.size());
  for (size_t k = 0; k < owner_.size(); ++k) set_entry_costs(static_cast<int>(k), owner_[k]);
  base_nodes_.assign(nets_.size(), {});
  for (size_t k = 0; k < owner_.size(); ++k)
    if (base_owner_[k] >= 0) base_nodes_[base_owner_[k]].push_back(static_cast<int>(k));
  claimed_.assign(nets_.size(), {});
  std::vector<int> queue;
  for (size_t n = 0; n < nets_.size(); ++n)
    if (std::find(skip.begin(), skip.end(), nets_[n]) == skip.end()) queue.push_back(static_cast<int>(n));
  // Route each net; when one cannot find a free path, find the cheapest path through other
  // nets' wires, rip those nets up, take the path, and queue them again (negotiated rip-up).
  int budget = g_.budget;
  while (!queue.empty()) {
    int n = queue.front();
    queue.erase(queue.begin());
    if (route_net(n)) continue;
    soft_ = true;
    victims_.clear();
    bool found = route_net(n);
    soft_ = false;
    if (!found || victims_.empty() || --budget < 0) {
      if (std::getenv("RUDET_ROUTE_DEBUG")) {  // the grid as it stood: '#' closed, '.' free, letters nets
        for (int l = 0; l < kLayers; ++l) {
          std::fprintf(stderr, "layer %s\n", tech::info(kLayer[l]).name);
          for (int j = g_.rows - 1; j >= 0; --j) {
            for (int i = 0; i < g_.cols; ++i) {
              int o = base_owner_[idx(l, i, j)];
              std::fputc(o == -2 ? '#' : o == -1 ? '.' : o == n ? '*' : 'a' + o % 26, stderr);
            }
            std::fputc('\n', stderr);
          }
        }
        std::fprintf(stderr, "found=%d victims=%zu\n", found, victims_.size());
        for (auto& t : terminals_[n]) std::fprintf(stderr, "terminal l%d (%d,%d)\n", t.l, t.i, t.j);
      }
      throw std::runtime_error("could not route net " + nets_[n]);
    }
    for (int v : victims_) {
      rip_up(v);
      queue.push_back(v);
    }
    queue.insert(queue.begin(), n);
  }
  add_second_cuts();
}

namespace {
// Whether the rectangles cover q: the pieces of q they cover are cut at every edge of theirs
// inside q, and each cell of that grid must lie in one of them.
bool covered(const Rect& q, const std::vector<Rect>& rects) {
  std::vector<Rect> in;
  std::vector<Coord> xs = {q.x0, q.x1}, ys = {q.y0, q.y1};
  for (const Rect& r : rects) {
    Rect c{std::max(q.x0, r.x0), std::max(q.y0, r.y0), std::min(q.x1, r.x1), std::min(q.y1, r.y1)};
    if (c.x0 >= c.x1 || c.y0 >= c.y1) continue;
    in.push_back(c);
    xs.insert(xs.end(), {c.x0, c.x1});
    ys.insert(ys.end(), {c.y0, c.y1});
  }
  if (in.empty()) return false;
  for (auto* v : {&xs, &ys}) {
    std::sort(v->begin(), v->end());
    v->erase(std::unique(v->begin(), v->end()), v->end());
  }
  for (size_t a = 0; a + 1 < xs.size(); ++a)
    for (size_t b = 0; b + 1 < ys.size(); ++b) {
      bool cell_in = false;
      for (const Rect& c : in) cell_in |= c.x0 <= xs[a] && xs[a + 1] <= c.x1 && c.y0 <= ys[b] && ys[b + 1] <= c.y1;
      if (!cell_in) return false;
    }
  return true;
}
}  // namespace

void GridRouter::add_second_cuts() {
  std::vector<Cut> added;
  // What each net has drawn on each routing layer so far (second cuts add wires as they go):
  // drawn_by[net][layer], the rectangles emit gives, worked out for every net at once and again
  // for a net whenever a claim adds wires to it.
  std::map<int, std::map<int, std::vector<Rect>>> drawn_by;
  auto collect = [&](Layer l, const Rect& r, int n) {
    for (int k = 0; k < kLayers; ++k)
      if (kLayer[k] == l && n >= 0) drawn_by[n][k].push_back(r);
  };
  emit(collect);
  // A new cut must keep the cut spacing to every cut already there (in-line cuts sit between
  // nodes, so node ownership alone does not tell).
  auto clear = [&](int l, Coord x, Coord y) {
    Coord s = l == 0 ? r_.mcon_size.relaxed : r_.via_size.relaxed;
    Coord sp = l == 0 ? r_.mcon_spacing.relaxed : r_.via_spacing.relaxed;
    Rect me = Rect::centered(x, y, s, s);
    for (auto* v : {&cuts_, &added})
      for (auto& o : *v) {
        if (o.l != l) continue;
        Rect other = Rect::centered(g_.x0 + o.i * g_.pitch_x + o.ox, g_.y0 + o.j * g_.pitch_y + o.oy, s, s);
        if (distance(me, other) < sp) return false;
      }
    return true;
  };
  // Two cuts form one connection when both layers join their nodes directly.
  auto seg_between = [&](int l, int net, int i0, int j0, int i1, int j1) {
    int a0 = std::min(i0, i1), b0 = std::min(j0, j1), a1 = std::max(i0, i1), b1 = std::max(j0, j1);
    for (auto& sg : segs_)
      if (sg.net == net && sg.l == l && sg.i0 == a0 && sg.j0 == b0 && sg.i1 == a1 && sg.j1 == b1) return true;
    return false;
  };
  auto linked = [&](const Cut& a, const Cut& c) {
    if (a.l != c.l || a.net != c.net) return false;
    if (a.i == c.i && a.j == c.j) return a.ox != c.ox || a.oy != c.oy;
    return std::abs(a.i - c.i) + std::abs(a.j - c.j) == 1 && seg_between(c.l, c.net, a.i, a.j, c.i, c.j) &&
           seg_between(c.l + 1, c.net, a.i, a.j, c.i, c.j);
  };
  // Two passes: a wire one cut's partner adds can give another cut room in the second.
  for (int pass = 0; pass < 2; ++pass) {
  if (pass == 1) {
    cuts_.insert(cuts_.end(), added.begin(), added.end());
    added.clear();
  }
  for (size_t ci = 0; ci < cuts_.size(); ++ci) {
    const Cut c = cuts_[ci];
    bool paired = false;
    for (auto& a : added) paired |= linked(a, c);
    for (size_t ai = 0; ai < cuts_.size(); ++ai) paired |= ai != ci && linked(cuts_[ai], c);
    if (paired) continue;
    // First choice: a second cut in line with the first, inside wires this net already has on
    // both layers towards a neighbour (the wire continues past it, so no new pad is needed).
    bool inline_done = false;
    Coord cut_w = c.l == 0 ? r_.mcon_size.relaxed : r_.via_size.relaxed;
    Coord step = cut_w + (c.l == 0 ? r_.mcon_spacing.relaxed : r_.via_spacing.relaxed);
    const int di4[4] = {1, -1, 0, 0}, dj4[4] = {0, 0, 1, -1};
    if (!drawn_by.count(c.net)) emit(collect, c.net);
    auto& net_rects = drawn_by[c.net];
    for (int k = 0; k < 4 && !inline_done; ++k) {
      Coord ox = di4[k] * step, oy = dj4[k] * step;
      Coord cx = g_.x0 + c.i * g_.pitch_x + ox, cy = g_.y0 + c.j * g_.pitch_y + oy;
      Rect cut = Rect::centered(cx, cy, cut_w, cut_w);
      bool fits = true;
      for (int l : {c.l, c.l + 1}) {
        Coord all, end;
        if (l == 0) all = end = r_.li1_enclosure_mcon.relaxed;
        else if (l == 1 && c.l == 0) { all = r_.met1_enclosure_mcon.relaxed; end = r_.met1_enclosure_mcon_end.relaxed; }
        else if (l == 1) { all = r_.met1_enclosure_via.relaxed; end = r_.met1_enclosure_via_end.relaxed; }
        else { all = r_.met2_enclosure_via.relaxed; end = r_.met2_enclosure_via_end.relaxed; }
        const std::vector<Rect>& pieces = net_rects[l];
        fits &= covered(cut.grown(all, end), pieces) || covered(cut.grown(end, all), pieces);
      }
      if (!fits || !clear(c.l, cx, cy)) continue;
      Cut nc = c;
      nc.ox = ox;
      nc.oy = oy;
      added.push_back(nc);
      inline_done = true;
    }
    if (inline_done) continue;
    const int di[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
    for (int k = 0; k < 4; ++k) {
      int i2 = c.i + di[k], j2 = c.j + dj[k];
      if (!cut_ok(c.net, c.l, i2, j2)) continue;
      if (!clear(c.l, g_.x0 + i2 * g_.pitch_x, g_.y0 + j2 * g_.pitch_y)) continue;
      int ei = std::min(c.i, i2), ej = std::min(c.j, j2);
      bool h = dj[k] == 0;
      if (!edge_ok(c.net, c.l, ei, ej, h) || !edge_ok(c.net, c.l + 1, ei, ej, h)) continue;
      set_owner(idx(c.l, i2, j2), c.net);
      set_owner(idx(c.l + 1, i2, j2), c.net);
      set_via(idx(c.l, i2, j2), c.net);
      segs_.push_back({c.l, ei, ej, std::max(c.i, i2), std::max(c.j, j2), c.net});
      segs_.push_back({c.l + 1, ei, ej, std::max(c.i, i2), std::max(c.j, j2), c.net});
      drawn_by.erase(c.net);
      added.push_back({c.l, i2, j2, c.net});
      break;
    }
  }
  }
  cuts_.insert(cuts_.end(), added.begin(), added.end());
}

int GridRouter::single_cut_vias() const {
  int n = 0;
  for (auto& c : cuts_) {
    bool paired = false;
    for (auto& a : cuts_)
      paired |= &a != &c && a.l == c.l && a.net == c.net &&
                (std::abs(a.i - c.i) + std::abs(a.j - c.j) == 1 || (a.i == c.i && a.j == c.j && (a.ox || a.oy || c.ox || c.oy)));
    n += !paired;
  }
  return n;
}

void GridRouter::emit(const std::function<void(Layer, const Rect&, int)>& out_all, int only) const {
  // With `only`, just that net's rectangles (the same ones, in the same order).  Other nets'
  // wires and cuts are skipped whole: a wire's end nodes and a cut's pads belong to its net.
  auto out = [&](Layer l, const Rect& r, int net) {
    if (only < 0 || net == only) out_all(l, r, net);
  };
  auto skipped = [&](int net) { return only >= 0 && net != only; };
  auto centre = [&](int i, int j) { return geom::Point{g_.x0 + i * g_.pitch_x, g_.y0 + j * g_.pitch_y}; };
  // Nodes drawn so far, by index (index order is (layer, column, row) order).
  std::vector<char> drawn(owner_.size(), 0);
  auto node = [&](int l, int i, int j) {
    char& seen = drawn[idx(l, i, j)];
    if (seen) return;
    seen = 1;
    auto p = centre(i, j);
    Coord w = st_.wire[l];
    out(kLayer[l], Rect::centered(p.x, p.y, w, w), owner_[idx(l, i, j)]);
  };
  for (auto& s : segs_) {
    if (skipped(s.net)) continue;
    auto a = centre(s.i0, s.j0), b = centre(s.i1, s.j1);
    Coord h = st_.wire[s.l] / 2;
    out(kLayer[s.l], {a.x - h, a.y - h, b.x + h, b.y + h}, s.net);
    node(s.l, s.i0, s.j0);
    node(s.l, s.i1, s.j1);
  }
  // A node that came near a fixed shape of its own net is joined to it, so no notch is left.
  const int plane = g_.cols * g_.rows;
  for (int k = 0; k < static_cast<int>(drawn.size()); ++k) {
    if (!drawn[k]) continue;
    const int l = k / plane, i = k % plane / g_.rows, j = k % g_.rows;
    int n = owner_[k];
    if (n < 0 || skipped(n)) continue;
    Rect nr = node_rect(l, i, j);
    auto p = centre(i, j);
    Rect sq = Rect::centered(p.x, p.y, st_.wire[l], st_.wire[l]);
    for (int fi : fixed_of_[l * nets_.size() + n]) {
      const Fixed& f = fixed_[fi];
      if (sq.overlaps(f.rect) || distance(nr, f.rect) >= spacing(r_, l)) continue;
      // Extend the square towards the shape along the axis where they face each other.
      Rect fill = sq;
      // Thin style: the fill is as wide as the shape and the node's footprint allow, so a cut
      // pad on the node and the shape leave no notch beside a narrower fill.
      const PadDim& ft = st_.foot[l];
      if (f.rect.x1 <= sq.x0 || f.rect.x0 >= sq.x1) {
        if (f.rect.y0 < sq.y1 && f.rect.y1 > sq.y0) {
          fill.x0 = std::min(sq.x0, f.rect.x1);
          fill.x1 = std::max(sq.x1, f.rect.x0);
          if (g_.thin) {
            fill.y0 = std::min(sq.y0, std::max(f.rect.y0, p.y - ft.hy));
            fill.y1 = std::max(sq.y1, std::min(f.rect.y1, p.y + ft.hy));
          }
        }
      } else {
        fill.y0 = std::min(sq.y0, f.rect.y1);
        fill.y1 = std::max(sq.y1, f.rect.y0);
        if (g_.thin) {
          fill.x0 = std::min(sq.x0, std::max(f.rect.x0, p.x - ft.hx));
          fill.x1 = std::max(sq.x1, std::min(f.rect.x1, p.x + ft.hx));
        }
      }
      if (!(fill == sq)) out(kLayer[l], fill, n);
    }
  }
  // Cut pads; pads of one net in neighbouring nodes are bridged at pad width (no notch).
  std::map<std::tuple<int, int, int>, std::pair<Rect, int>> pads;  // (layer, i, j) -> pad, net
  for (auto& cut : cuts_) {
    if (skipped(cut.net)) continue;
    auto p = centre(cut.i, cut.j);
    if (!(cut.ox || cut.oy))  // an in-line second cut sits inside the wires
      for (int l : {cut.l, cut.l + 1}) {
        const PadDim& d = st_.pad[l][cut.l];
        Rect pad{p.x - d.hx, p.y - d.hy, p.x + d.hx, p.y + d.hy};
        auto key = std::make_tuple(l, cut.i, cut.j);
        auto it = pads.find(key);
        if (it != pads.end()) pad = pad.united(it->second.first);
        pads[key] = {pad, cut.net};
      }
    Coord s = cut.l == 0 ? r_.mcon_size.relaxed : r_.via_size.relaxed;
    out(kCut[cut.l], Rect::centered(p.x + cut.ox, p.y + cut.oy, s, s), cut.net);
  }
  for (auto& [key, pn] : pads) {
    out(kLayer[std::get<0>(key)], pn.first, pn.second);
    for (auto [di, dj] : {std::pair{1, 0}, {0, 1}}) {
      auto it = pads.find({std::get<0>(key), std::get<1>(key) + di, std::get<2>(key) + dj});
      if (it == pads.end() || it->second.second != pn.second) continue;
      const Rect &a = pn.first, &b = it->second.first;
      Rect bridge = di ? Rect{a.x0, std::max(a.y0, b.y0), b.x1, std::min(a.y1, b.y1)}
                       : Rect{std::max(a.x0, b.x0), a.y0, std::min(a.x1, b.x1), b.y1};
      // Thin style: pads of different cut types differ in size; bridge at the wider one so the
      // step between them leaves no notch (both lie inside the nodes' footprints).
      if (g_.thin) bridge = di ? Rect{a.x0, std::min(a.y0, b.y0), b.x1, std::max(a.y1, b.y1)}
                               : Rect{std::min(a.x0, b.x0), a.y0, std::max(a.x1, b.x1), b.y1};
      out(kLayer[std::get<0>(key)], bridge, pn.second);
    }
  }
}

void GridRouter::draw(geom::Cell& c) const {
  std::map<std::pair<Layer, int>, geom::Region> reg;
  emit([&](Layer l, const Rect& r, int net) {
    c.add_rect(l, r);
    reg[{l, net}].add(r);
  });
  for (auto& f : fixed_) {  // a ring may close through a fixed shape of the net (a pin, a strap)
    auto it = net_id_.find(f.net);
    if (!f.net.empty() && it != net_id_.end()) reg[{f.layer, it->second}].add(f.rect);
  }
  // Thin style: pads of different widths on neighbouring nodes of one net can leave a notch
  // narrower than the spacing between a pad's overhang and a wire of the same net (met1.2 in the
  // double-height monitor).  Each net's metal is closed (grown and shrunk by just under half the
  // spacing); what that adds is drawn where it keeps the spacing to every other net.
  if (g_.thin)
    for (auto& [key, region] : reg) {
      if (key.first == Layer::mcon || key.first == Layer::via) continue;
      int l = key.first == Layer::li1 ? 0 : key.first == Layer::met1 ? 1 : 2;
      Coord d = spacing(r_, l) / 2 - geom::kGrid;
      const std::vector<geom::Region> pieces = (region.grown(d).shrunk(d) - region).components();
      if (pieces.empty()) continue;  // most nets leave no notch: no need for the others' metal
      geom::Region others;
      for (auto& [k2, other] : reg)
        if (k2.first == key.first && k2.second != key.second) others = others | other;
      for (auto& f : fixed_)
        if (f.layer == key.first && (f.net.empty() || !net_id_.count(f.net) || net_id_.at(f.net) != key.second)) others.add(f.rect);
      geom::Region near = others.grown(spacing(r_, l));
      for (auto& piece : pieces)
        if ((piece & near).empty()) {
          for (auto& q : piece.rects()) c.add_rect(key.first, q);
          region = region | piece;
        }
    }
  // Pads, bridges and fills of one net can close a ring; its hole would be below the metal
  // hole-area rule (m1.7, ...), so holes that hold nothing are filled.
  for (auto& [key, region] : reg) {
    if (key.first == Layer::mcon || key.first == Layer::via) continue;
    for (auto& hole : region.holes().components()) {
      bool empty = true;
      for (auto& [k2, other] : reg)
        if (k2.first == key.first && k2.second != key.second && !(other & hole.grown(1)).empty()) empty = false;
      for (auto& f : fixed_)
        if (f.layer == key.first && (f.net.empty() || !net_id_.count(f.net) || net_id_.at(f.net) != key.second)) {
          geom::Region q;
          q.add(f.rect);
          if (!(q & hole).empty()) empty = false;
        }
      if (empty)
        for (auto& r : hole.rects()) c.add_rect(key.first, r);
    }
  }
}

}  // namespace rudet::route
