// Yield audit.
//  * Single cuts: every contact or via connection (the cuts joining one conductor piece below to
//    one above) that has a single cut, and whether a second cut would fit there at the relaxed
//    rules ("avoidable").
//  * Relaxed-rule audit: widths, spacings, enclosures and areas checked against both columns of
//    the rule table; a place that meets the minimum but not the relaxed value is a "miss",
//    a place below the minimum is an error.
#pragma once
#include <string>
#include <vector>
#include "geom/geom.hpp"
#include "tech/rules.hpp"

namespace rudet::audit {

struct SingleCut {
  std::string cell;
  std::string layer;    // licon, mcon, via
  geom::Rect cut;
  std::string below;    // "poly [x0 y0 x1 y1] (net A)" ...
  std::string above;
  bool avoidable;       // a second cut fits
};

struct RuleFinding {
  std::string cell;
  std::string rule_id;
  std::string severity;  // "minimum_only" or "below_minimum"
  geom::Rect where;
  std::string what;
  std::string reason;    // why the layout stays at the minimum here ("" if none given)
};

struct AuditResult {
  std::vector<SingleCut> single_cuts;
  std::vector<RuleFinding> findings;
  int connections = 0;
  int avoidable() const;
  int misses() const;
  int errors() const;
};

AuditResult run_audit(const geom::Cell& c, const tech::Rules& r);
std::string audit_csv(const AuditResult& a);

}  // namespace rudet::audit
