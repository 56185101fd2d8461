#include "cell/points.h"

#include <random>

#include "common/error.h"

namespace dd::cell {

double unit_draw(uint64_t raw) { return static_cast<double>(raw >> 11) * 0x1.0p-53; }

uint64_t stream_seed(uint64_t seed, const std::string& stream) {
  // FNV-1a of the stream name, so each arc has its own fixed draw
  uint64_t hash = 14695981039346656037ULL;
  for (unsigned char c : stream) {
    hash ^= c;
    hash *= 1099511628211ULL;
  }
  return seed ^ hash;
}

std::vector<TablePoint> validation_points(const std::vector<double>& index_1, const std::vector<double>& index_2,
                                          int count, uint64_t seed, const std::string& stream, double margin,
                                          int last_interval) {
  if (index_1.size() < 2 || index_2.size() < 2) throw Error(stream + ": a grid needs two points on each axis");
  if (!(margin > 0 && margin < 0.5)) throw Error(stream + ": the interval margin must lie between 0 and 0.5");
  std::mt19937_64 engine(stream_seed(seed, stream));
  size_t intervals_1 = index_1.size() - 1;
  size_t intervals_2 = index_2.size() - 1;

  auto place = [&](const std::vector<double>& index, size_t interval) {
    double fraction = margin + (1 - 2 * margin) * unit_draw(engine());
    return index[interval] + fraction * (index[interval + 1] - index[interval]);
  };
  auto pick = [&](size_t intervals) {
    return std::min(intervals - 1, static_cast<size_t>(unit_draw(engine()) * static_cast<double>(intervals)));
  };

  std::vector<TablePoint> points;
  for (int n = 0; n < count; ++n) {
    size_t interval_1 = pick(intervals_1);
    size_t interval_2 = pick(intervals_2);
    if (n < last_interval) {
      if (n % 3 != 2) interval_1 = intervals_1 - 1;
      if (n % 3 != 1) interval_2 = intervals_2 - 1;
    }
    TablePoint point;
    point.transition = place(index_1, interval_1);
    point.load = place(index_2, interval_2);
    points.push_back(point);
  }
  return points;
}

}  // namespace dd::cell
