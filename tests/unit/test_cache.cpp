#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>

#include "common/error.h"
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
  EXPECT_FALSE(cache.find(key).has_value());
  cache.store(key, {{"Q.rise.delay", 2.2e-10}}, "test");
  auto hit = cache.find(key);
  ASSERT_TRUE(hit.has_value());
  EXPECT_EQ(hit->at("Q.rise.delay"), 2.2e-10);
}

TEST(Cache, TruncatedEntryIsAnErrorNotAHit) {
  fs::path folder = scratch_copy("truncated");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  cache.store(key, {{"Q.rise.delay", 2.2e-10}}, "test");
  fs::path entry = folder / "entries" / key.substr(0, 2) / (key + ".json");
  std::string text = dd::test::read_text(entry);
  std::ofstream(entry, std::ios::trunc) << text.substr(0, text.size() / 2);
  EXPECT_THROW(cache.find(key), dd::Error);
}

TEST(Cache, EntryOfAnotherKeyIsAnError) {
  fs::path folder = scratch_copy("other");
  Cache cache(folder / "entries", context_for(folder));
  std::string key = cache.key(dd::test::read_text(folder / "deck.sp"), "{}");
  cache.store(key, {{"x", 1.0}}, "test");
  fs::path entry = folder / "entries" / key.substr(0, 2) / (key + ".json");
  std::string text = dd::test::read_text(entry);
  text.replace(text.find(key), 4, "0000");
  std::ofstream(entry, std::ios::trunc) << text;
  EXPECT_THROW(cache.find(key), dd::Error);
}

TEST(Cache, Sha256OfKnownText) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}
