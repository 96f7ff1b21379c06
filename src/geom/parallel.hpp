// Independent work items run side by side on a few threads.
#pragma once
#include <algorithm>
#include <atomic>
#include <cstddef>
#include <exception>
#include <thread>
#include <vector>

namespace rudet::geom {

// Calls work(k) for k = 0 .. count - 1 on up to `jobs` threads (the calling one included), each
// k once.  Every item runs even when some throw; then the exception of the lowest k that threw
// is rethrown, so what the caller sees does not depend on `jobs`.
template <class Work>
void for_each_index(size_t count, int jobs, Work work) {
  std::vector<std::exception_ptr> failed(count);
  std::atomic<size_t> next{0};
  auto run = [&] {
    for (size_t k; (k = next++) < count;) {
      try {
        work(k);
      } catch (...) {
        failed[k] = std::current_exception();
      }
    }
  };
  size_t threads = std::min<size_t>(std::max(jobs, 1), count);
  std::vector<std::thread> pool;
  for (size_t t = 1; t < threads; ++t) pool.emplace_back(run);
  run();
  for (auto& t : pool) t.join();
  for (auto& f : failed)
    if (f) std::rethrow_exception(f);
}

}  // namespace rudet::geom
