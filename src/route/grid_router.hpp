// Grid router for the slice cells: three routing layers (li1, met1, met2) on a grid whose pitch
// makes any two occupied nodes of different nets DRC-clean at the relaxed rules, so routing is
// correct by construction.  Pre-drawn shapes (diffusion straps, poly-contact pads, rails, pin
// stubs) turn nearby nodes into terminals of their net or into blockages.
//
// Geometry drawn for a net:
//   li1   node squares and wires 0.23 um wide (an mcon with its relaxed li1 enclosure)
//   met1  / met2 node squares and wires 0.29 um wide (a via with its relaxed enclosure);
//         a via or mcon node gets a pad elongated in y to meet the end-enclosure rule
//   cuts  at node centres; every via and mcon takes a second cut in a neighbouring node when
//         that node is free on both layers (yield), else stays single and the audit lists it.
#pragma once
#include <cstdint>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>
#include "geom/geom.hpp"
#include "tech/rules.hpp"

namespace rudet::route {
using geom::Coord;
using geom::Layer;
using geom::Rect;

struct GridSpec {
  Coord x0 = 0, y0 = 0;      // centre of node (0, 0)
  Coord pitch_x = 0, pitch_y = 0;
  int cols = 0, rows = 0;
  bool thin = false;         // thin wires, pads only at cuts (see GridRouter::style_of)
  int budget = 600;          // rip-up rounds before a net is given up
};

// The pitches the relaxed rules require (see grid_router.cpp).
Coord min_pitch_x(const tech::Rules& r, bool thin = false);
Coord min_pitch_y(const tech::Rules& r, bool thin = false);

struct Fixed {
  Layer layer;
  Rect rect;
  std::string net;   // "" for a shape no net may route into (it only blocks)
};

class GridRouter {
 public:
  struct PadDim { Coord hx = 0, hy = 0; };  // half sizes
  struct Style {
    Coord wire[3];       // li1, met1, met2 wire width
    PadDim pad[3][2];    // pad on layer l for a cut of type c (0 mcon, 1 via); zero if none
    PadDim foot[3];      // the largest a node can get on layer l
  };
  static Style style_of(const tech::Rules& r, bool thin);
  GridRouter(const tech::Rules& r, GridSpec g);
  void add_fixed(const Fixed& f);
  // Routes every net that has two or more terminals; nets named in `skip` are not routed
  // (power: joined by their straps and rails).  Throws with the net name on failure.
  void route(const std::vector<std::string>& skip);
  // Draws wires, pads and cuts into the cell.
  void draw(geom::Cell& c) const;
  // Every rectangle the routing draws (conductors and cuts), with its net; only that net's
  // when `only` is a net id.
  void emit(const std::function<void(Layer, const Rect&, int)>& out, int only = -1) const;
  int single_cut_vias() const;

 private:
  struct Node { int l, i, j; };
  const tech::Rules& r_;
  GridSpec g_;
  Style st_;
  std::vector<Fixed> fixed_;
  std::vector<std::string> nets_;
  std::map<std::string, int> net_id_;
  // owner[l][i][j]: -1 free, -2 blocked, else net id
  std::vector<int> owner_;
  std::vector<int> via_;        // via_[l][i][j]: net id of a cut from layer l up to l+1 here, else -1
  std::vector<std::vector<int>> node_near_;  // nets whose fixed shapes come within spacing of the node
  std::vector<int> edge_net_;   // the wire from node to its +x / +y neighbour: -1 open, a net id (only that net), -2 closed
  struct PadClash { int direction, cut_layer; };  // see find_pad_clashes
  std::vector<PadClash> pad_clashes_[2];
  void find_pad_clashes();
  std::vector<std::vector<Node>> terminals_; // per net: terminal nodes
  std::vector<std::vector<int>> fixed_of_;   // [layer * nets + net]: indices of that net's fixed shapes on the layer
  struct Seg { int l, i0, j0, i1, j1, net; };
  std::vector<Seg> segs_;
  struct Cut { int l, i, j, net; Coord ox = 0, oy = 0; };  // cut from layer l to l+1, offset from the node centre
  std::vector<Cut> cuts_;

  int idx(int l, int i, int j) const { return (l * g_.cols + i) * g_.rows + j; }
  int net(const std::string& n);
  Rect node_rect(int l, int i, int j) const;
  Rect edge_rect(int l, int i, int j, bool horizontal) const;
  bool node_ok(int net, int l, int i, int j) const;
  bool edge_ok(int net, int l, int i, int j, bool horizontal) const;
  bool cut_ok(int net, int l, int i, int j) const;
  // cut_net_[l][i][j]: who may put a cut from layer l up at (i, j) in a hard search: -1 any net,
  // a net id only that net, -2 none (nodes or neighbouring cuts of two nets, or a blockage).
  // Kept up to date by set_owner and set_via.
  std::vector<int> cut_net_;
  std::vector<int> clashing_net_;  // the part of cut_net_ the neighbouring cuts decide
  int clashing_net_at(int q) const;
  // Cut nodes (layer * plane + position) whose cuts clash with the cut node q's:
  // clash_cuts_[clash_begin_[q] .. clash_begin_[q + 1]), and those whose lists hold q:
  // clashed_by_[clashed_by_begin_[q] .. clashed_by_begin_[q + 1]).
  std::vector<int> clash_begin_, clash_cuts_, clashed_by_begin_, clashed_by_;
  void list_clashing_cuts();
  void update_cut_net(int k);
  void set_owner(int k, int net);
  void set_via(int k, int net);
  void prepare();
  bool route_net(int net);
  bool connect(int net);  // route_net's searches
  // What entering a node costs a search, [0] hard, [1] soft: its history when free; in a hard
  // search kClosed when a net owns it or it is blocked; in a soft one the history plus
  // kForeignCost on a node another net routed through, kClosed on a blocked node or one a net
  // owns from the start.  route_net opens the net's own nodes while it runs.
  std::vector<int> entry_cost_[2];
  void set_entry_costs(int k, int net);
  std::vector<std::vector<int>> base_nodes_;  // per net: the nodes it owns before routing
  struct Groups { bool ready = false; std::vector<std::vector<int>> nodes; };
  std::vector<Groups> groups_;  // per net: terminal node indices, one group per fixed shape
  const std::vector<std::vector<int>>& groups_of(int net);
  // Scratch of one search, kept between searches so that they allocate nothing.
  std::vector<char> in_tree_;
  std::vector<int> tree_, sources_, target_, path_;
  std::vector<std::uint64_t> pending_, pending_spare_, pending_merged_;  // a search's frontier for the next one
  std::vector<int> dist_;
  std::vector<int> node_l_;   // layer of each node index
  struct Arc { int to, cost, edge_net; };  // a move within a layer: its base cost, what edge_net_ says of it
  static constexpr int kMoves = 4;  // +x, -x, +y, -y
  std::vector<Arc> arcs_;     // node k's moves are arcs_[kMoves * k .. kMoves * (k + 1))
  int max_base_step_ = 0;     // the dearest move or via before history and foreign costs
  std::vector<int> pos_nb_;   // per position (column * rows + row): the +x, -x, +y, -y neighbour, or -1
  void build_arcs();
  std::vector<std::vector<int>> buckets_;
  std::vector<std::uint64_t> occupied_;
  int hist_max_ = 0;  // the highest hist_ entry
  // Negotiation: a "soft" search may pass through nodes other routed nets hold (at a cost);
  // those nets are ripped up and routed again afterwards.
  bool soft_ = false;
  std::set<int> victims_;
  std::vector<int> base_owner_, hist_;
  bool foreign(int net, int k) const { return soft_ && owner_[k] >= 0 && owner_[k] != net && base_owner_[k] == -1; }
  void rip_up(int net);
  std::vector<std::vector<int>> claimed_;  // per net: nodes whose owner_ or via_ its routing set
  void add_second_cuts();
};

}  // namespace rudet::route
