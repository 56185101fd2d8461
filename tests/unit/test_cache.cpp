#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <nlohmann/json.hpp>

#include "common/error.h"
#include "helpers.h"
#include "spice/cache.h"
#include "spice_fixture.h"

namespace fs = std::filesystem;
using namespace dd::spice;

namespace {

// A copy of tests/cases/cache in a scratch folder, so a test can change one file
fs::path scratch_copy(const std::string& name) {
  fs::path folder = fs::absolute("build/test/cache-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::copy("tests/cases/cache", folder, fs::copy_options::recursive);
  return folder;
}

CacheContext context_for(const fs::path& folder) {
  dd::Kit kit = dd::Kit::from_environment();
  return {{folder, folder / "models"}, kit.spiceinit(), "tt", "ngspice test"};
}

const std::vector<std::string> arc_names{"Q.rise.delay", "Q.rise.slew"};
const std::map<std::string, double> arc_values{{"Q.rise.delay", 2.2e-10}, {"Q.rise.slew", 1.7e-10}};

fs::path entry_of(const fs::path& folder, const std::string& key) {
  return folder / "entries" / key.substr(0, 2) / (key + ".json");
}

// Stores the arc values, then rewrites the entry on disk through `change`
std::string stored_then_changed(const fs::path& folder, const Cache& cache,
                                const std::function<void(nlohmann::json&)>& change) {
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  cache.store(key, arc_names, arc_values, "test");
  nlohmann::json entry = nlohmann::json::parse(dd::test::read_text(entry_of(folder, key)));
  change(entry);
  std::ofstream(entry_of(folder, key), std::ios::trunc) << entry.dump(1) << "\n";
  return key;
}

}  // namespace

TEST(Cache, FollowsLibSectionAndInclude) {
  fs::path folder = scratch_copy("follow");
  std::string deck = dd::test::read_text(folder / "deck.sp");
  auto files = opened_files(deck, {folder, folder / "models"});
  ASSERT_EQ(files.size(), 3u);
  EXPECT_EQ(files[0].filename(), "corner.lib");
  EXPECT_EQ(files[1].filename(), "nested.lib");
  EXPECT_EQ(files[2].filename(), "top.inc");
}

TEST(Cache, KeyChangesWhenNestedModelFileChanges) {
  fs::path folder = scratch_copy("nested");
  Cache cache(folder / "entries", context_for(folder));
  std::string deck = dd::test::read_text(folder / "deck.sp");
  std::string before = cache.key(deck, "{}");
  EXPECT_EQ(before, Cache(folder / "entries", context_for(folder)).key(deck, "{}"));

  std::ofstream(folder / "models/nested.lib", std::ios::app) << ".param vth1=0.36\n";
  Cache fresh(folder / "entries", context_for(folder));
  EXPECT_NE(before, fresh.key(deck, "{}"));
}

TEST(Cache, KeyChangesWithDeckRequestAndCorner) {
  fs::path folder = scratch_copy("inputs");
  Cache cache(folder / "entries", context_for(folder));
  std::string deck = dd::test::read_text(folder / "deck.sp");
  std::string key = cache.key(deck, "{}");
  EXPECT_NE(key, cache.key(deck + "* one more line\n", "{}"));
  EXPECT_NE(key, cache.key(deck, "{\"measures\":[]}"));
  CacheContext other = context_for(folder);
  other.corner = "ss";
  EXPECT_NE(key, Cache(folder / "entries", other).key(deck, "{}"));
}

TEST(Cache, MissingIncludedFileFails) {
  fs::path folder = scratch_copy("missing");
  fs::remove(folder / "models/nested.lib");
  Cache cache(folder / "entries", context_for(folder));
  EXPECT_THROW(cache.key(dd::test::read_text(folder / "deck.sp"), "{}"), dd::Error);
}

TEST(Cache, StoredEntryIsFound) {
  fs::path folder = scratch_copy("store");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  EXPECT_FALSE(cache.find(key, arc_names).has_value());
  cache.store(key, arc_names, arc_values, "test");
  auto hit = cache.find(key, {"Q.rise.slew", "Q.rise.delay"});
  ASSERT_TRUE(hit.has_value());
  EXPECT_EQ(*hit, arc_values);
}

TEST(Cache, TruncatedEntryIsAnErrorNotAHit) {
  fs::path folder = scratch_copy("truncated");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  cache.store(key, arc_names, arc_values, "test");
  fs::path entry = entry_of(folder, key);
  std::string text = dd::test::read_text(entry);
  std::ofstream(entry, std::ios::trunc) << text.substr(0, text.size() / 2);
  EXPECT_THROW(cache.find(key, arc_names), dd::Error);
}

TEST(Cache, EntryOfAnotherKeyIsAnError) {
  fs::path folder = scratch_copy("other");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  cache.store(key, {"x"}, {{"x", 1.0}}, "test");
  fs::path entry = entry_of(folder, key);
  std::string text = dd::test::read_text(entry);
  text.replace(text.find(key), 4, "0000");
  std::ofstream(entry, std::ios::trunc) << text;
  EXPECT_THROW(cache.find(key, {"x"}), dd::Error);
}

TEST(Cache, EntryWithNoValuesIsAnError) {
  fs::path folder = scratch_copy("empty");
  Cache cache(folder / "entries", context_for(folder));
  std::string key =
      stored_then_changed(folder, cache, [](nlohmann::json& entry) { entry["values"] = nlohmann::json::object(); });
  std::string message = dd::test::error_of([&] { cache.find(key, arc_names); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;
}

TEST(Cache, EntryMissingOneValueIsAnError) {
  fs::path folder = scratch_copy("missing-value");
  Cache cache(folder / "entries", context_for(folder));
  std::string key =
      stored_then_changed(folder, cache, [](nlohmann::json& entry) { entry["values"].erase("Q.rise.slew"); });
  std::string message = dd::test::error_of([&] { cache.find(key, arc_names); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;
}

TEST(Cache, EntryWithAnExtraValueIsAnError) {
  fs::path folder = scratch_copy("extra-value");
  Cache cache(folder / "entries", context_for(folder));
  std::string key =
      stored_then_changed(folder, cache, [](nlohmann::json& entry) { entry["values"]["Q.fall.delay"] = 2.0e-10; });
  std::string message = dd::test::error_of([&] { cache.find(key, arc_names); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;
}

TEST(Cache, EditedValueFailsTheChecksum) {
  fs::path folder = scratch_copy("edited");
  Cache cache(folder / "entries", context_for(folder));
  std::string key =
      stored_then_changed(folder, cache, [](nlohmann::json& entry) { entry["values"]["Q.rise.delay"] = 2.3e-10; });
  std::string message = dd::test::error_of([&] { cache.find(key, arc_names); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;
  EXPECT_TRUE(dd::test::contains(message, "checksum")) << message;
}

TEST(Cache, EntryWithoutNamesOrChecksumIsAnError) {
  fs::path folder = scratch_copy("unnamed");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = stored_then_changed(folder, cache, [](nlohmann::json& entry) { entry.erase("names"); });
  std::string message = dd::test::error_of([&] { cache.find(key, arc_names); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;

  stored_then_changed(folder, cache, [](nlohmann::json& entry) { entry.erase("checksum"); });
  message = dd::test::error_of([&] { cache.find(key, arc_names); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;
}

TEST(Cache, EntryForOtherNamesIsAnError) {
  fs::path folder = scratch_copy("names");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  cache.store(key, arc_names, arc_values, "test");
  std::string message = dd::test::error_of([&] { cache.find(key, {"Q.rise.delay"}); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;
  message = dd::test::error_of([&] { cache.find(key, {"Q.rise.delay", "Q.rise.slew", "D.capacitance"}); });
  EXPECT_TRUE(dd::test::contains(message, entry_of(folder, key).string())) << message;
}

TEST(Cache, StoreRefusesValuesOtherThanAsked) {
  fs::path folder = scratch_copy("refused");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  std::string message =
      dd::test::error_of([&] { cache.store(key, arc_names, {{"Q.rise.delay", 2.2e-10}}, "dfrbp_1 CLK to Q"); });
  EXPECT_TRUE(dd::test::contains(message, "dfrbp_1 CLK to Q")) << message;
  EXPECT_FALSE(fs::exists(entry_of(folder, key)));
}

TEST(Cache, Sha256OfKnownText) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}
