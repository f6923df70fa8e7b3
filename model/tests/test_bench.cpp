// ---------------------------------------------------------------------------
// test_bench.cpp       listed misses of the logic bench
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "bench.hpp"

using namespace kptest;
using namespace kpmodel;

namespace {

std::string list(const std::string& name)
{
    return cases_folder() + "/../logic/" + name;
}

std::vector<ListedMiss> one_miss(const std::string& name)
{
    return {{name, "logic_" + name, "a reason"}};
}

std::string counts(const Tally& tally)
{
    return "failures " + std::to_string(tally.failures) + ", listed missed " + std::to_string(tally.listed_missed) +
           ", listed passed " + std::to_string(tally.listed_passed) + ", not run " + std::to_string(tally.not_run);
}

}  // namespace

// ---------------------------------------------------------------------------
// List
// ---------------------------------------------------------------------------

KP_CASE(listed_misses_read)
{
    auto misses = load_listed_misses(list("listed_misses_two"));
    check(misses.size() == 2, "read " + std::to_string(misses.size()) + " misses, not 2");
    check(misses[0].name == "loss_of_lock" && misses[0].row == "logic_loss_of_lock", "first miss misread");
    check(misses[0].reason == "a reason of several words", "first reason read as '" + misses[0].reason + "'");
    check(misses[1].name == "duty_trim" && misses[1].row == "logic_duty_trim" && misses[1].reason == "another reason",
          "second miss misread");
}

KP_CASE(listed_misses_faults)
{
    check_throws([] { load_listed_misses(list("no_such_list")); }, "cannot be read", "missing list");
    check_throws([] { load_listed_misses(list("listed_misses_empty")); }, ":1: empty file", "empty list");
    check_throws([] { load_listed_misses(list("listed_misses_bad_header")); }, ":1: header must be", "wrong header");
    check_throws([] { load_listed_misses(list("listed_misses_no_reason")); }, ":2: a listed miss needs", "no reason");
    check_throws([] { load_listed_misses(list("listed_misses_colon_row")); }, ":2: pending row", "row with a colon");
    check_throws([] { load_listed_misses(list("listed_misses_twice")); }, ":3: case loss_of_lock is listed twice",
                 "case listed twice");
}

// ---------------------------------------------------------------------------
// Tally
// ---------------------------------------------------------------------------

// A listed miss that fails is counted apart, and a new failure still counts,
// whichever of the two comes first
KP_CASE(tally_listed_apart)
{
    std::vector<CaseResult> results = {{"a", true}, {"b", false}, {"c", false}};
    auto first = tally(results, one_miss("b"));
    check(first.failures == 1 && first.listed_missed == 1 && first.listed_passed == 0, counts(first));
    auto second = tally(results, one_miss("c"));
    check(second.failures == 1 && second.listed_missed == 1 && second.listed_passed == 0, counts(second));
    auto none = tally(results, {});
    check(none.failures == 2 && none.listed_missed == 0, counts(none));
}

// A listed miss that passes is counted as passed, never as missed or failed
KP_CASE(tally_listed_passed)
{
    std::vector<CaseResult> results = {{"a", true}, {"b", false}};
    auto counted = tally(results, one_miss("a"));
    check(counted.failures == 1 && counted.listed_missed == 0 && counted.listed_passed == 1, counts(counted));
}

// A case that could not run is a failure, listed or not
KP_CASE(tally_not_run)
{
    std::vector<CaseResult> results = {{"a", true}, {"b", false, false}};
    auto listed = tally(results, one_miss("b"));
    check(listed.failures == 1 && listed.not_run == 1 && listed.listed_missed == 0 && listed.listed_passed == 0,
          counts(listed));
    auto unlisted = tally(results, {});
    check(unlisted.failures == 1 && unlisted.not_run == 1, counts(unlisted));
}

KP_CASE(tally_unknown_case)
{
    std::vector<CaseResult> results = {{"a", true}};
    check_throws([&] { tally(results, one_miss("loss_of_lock")); }, "listed miss loss_of_lock names no case",
                 "listed miss of no case");
}
