// Every view is written to a temporary name beside its target and renamed into place, so a
// failed run never leaves a half-written file behind.
#pragma once
#include <string>

namespace rudet::geom {
void write_atomic(const std::string& path, const std::string& bytes);
}
