// Logic bench: the Verilated logic closed around the link model

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "link.hpp"
#include "scenarios.hpp"

using namespace logic_bench;
using lastrack::Link;
using lastrack::LinkOptions;

namespace {

std::string params_path;

std::string text(long value) { return std::to_string(value); }

std::string fixed(double value, int digits = 2) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

// Signed distance between two interpolator codes, in (-32, 32]
int code_step(int from, int to) {
    int delta = ((to - from) % 64 + 64) % 64;
    return delta > 32 ? delta - 64 : delta;
}

LinkOptions ordinary_options(unsigned seed) {
    LinkOptions options;
    options.seed = seed;
    options.offset_mv = {6, -9, 4, -3};
    options.rj_ui_rms = 0.01;
    options.drift = true;
    return options;
}

// Bring the link to READY; reports on the case and returns false if it did not get there
bool bring_up(Link& link, Case& test) {
    long words = run_until_settled(link, 20000);
    uint16_t status = link.read_register(STATUS);
    return test.check(words >= 0 && state_of(status) == READY,
                      "READY after " + text(words) + " word clocks (STATUS " + text(status) + ")");
}

void set_mode(Link& link, int mode) { link.write_register(CONTROL, (link.read_register(CONTROL) & ~3) | mode); }

// (a) Bring-up to READY, PRBS7 and PRBS31 error-free, user words after them
bool case_bring_up() {
    Case test("bring_up");
    Link link(params_path, ordinary_options(11));
    if (!bring_up(link, test)) return false;
    auto codes = link.codes();
    test.note("pi " + text(codes.pi_code) + ", trims " + text(codes.trim[0]) + " " + text(codes.trim[1]) + " " +
              text(codes.trim[2]) + " " + text(codes.trim[3]) + ", level " + text(codes.level));
    bool trims_inside = std::all_of(codes.trim.begin(), codes.trim.end(), [](int trim) { return trim > 0 && trim < 31; });
    test.check(trims_inside, "every trim inside the range");
    test.check(codes.level > 0 && codes.level < 63, "level inside the range");

    // Check each test pattern over 6000 words (96,000 bits)
    for (int mode : {PRBS7, PRBS31}) {
        std::string name = mode == PRBS7 ? "PRBS7" : "PRBS31";
        set_mode(link, mode);
        link.step(64);
        link.write_register(ERROR_COUNT, 0);
        link.step(6000);
        int errors = link.read_register(ERROR_COUNT);
        test.check(errors == 0, name + " errors " + text(errors) + " over 96000 bits");

        // Sample half a UI off for two words, so the checker must count
        link.shift_phase_ps(250);
        link.step(2);
        link.shift_phase_ps(-250);
        link.step(200);
        int counted = link.read_register(ERROR_COUNT);
        test.check(counted > 0, name + " checker counts " + text(counted) + " errors after two words sampled at the edge");
    }

    // Send user words
    set_mode(link, USER);
    Traffic traffic;
    traffic.step(link, 6000);
    test.check(traffic.bad == 0 && traffic.extra == 0 && traffic.good >= traffic.taken - 16 && traffic.taken > 5900,
               "user words: " + traffic.summary());
    return test.passed();
}

// (b) An offset beyond the trim range ends in the OFFSET_CAL time-out and FAULT
bool out_of_range(Case& test, int slicer, double offset_mv, int end_code) {
    LinkOptions options = ordinary_options(21 + slicer);
    options.offset_mv[slicer] = offset_mv;
    Link link(params_path, options);
    std::string name = std::string("slicer ") + "de do ee eo"[slicer * 3] + "de do ee eo"[slicer * 3 + 1];

    // Find the start of OFFSET_CAL, then wait for the fault
    long cal_start = -1;
    bool reached_end = false;
    while (link.words() < 8000) {
        int state = state_of(link.read_register(STATUS));
        if (state == OFFSET_CAL && cal_start < 0) cal_start = link.words();
        if (link.codes().trim[slicer] == end_code) reached_end = true;
        if (state == FAULT || state == READY) break;
        link.step(1);
    }
    uint16_t status = link.read_register(STATUS);
    int timeout = link.read_register(TIMEOUT_CAL);
    long fault_word = link.words() - cal_start;
    int retries = link.read_register(CAL_STATUS) >> 8;
    auto codes = link.codes();
    test.note(name + " at " + fixed(offset_mv, 0) + " mV: FAULT " + text(fault_word) + " words after OFFSET_CAL began, " +
              text(retries) + " retries, trim " + text(codes.trim[slicer]));
    bool ok = test.check(state_of(status) == FAULT, name + ": sequencer in FAULT");
    ok &= test.check(fault_phase_of(status) == OFFSET_CAL, name + ": fault phase OFFSET_CAL");
    ok &= test.check(fault_slicer_of(status) == slicer, name + ": fault slicer " + text(fault_slicer_of(status)));
    ok &= test.check(std::labs(fault_word - timeout) <= 4, name + ": fault at the time-out of " + text(timeout) + " words");
    ok &= test.check(retries > 0, name + ": slicer retried");
    ok &= test.check(reached_end, name + ": search ended at trim " + text(end_code) + " before the retries");
    link.step(500);
    ok &= test.check(state_of(link.read_register(STATUS)) == FAULT && !link.tx_ready(), name + ": stays in FAULT");
    return ok;
}

bool case_offset_beyond_range() {
    Case test("offset_beyond_range");

    // Take twice the trim's reach, so that no trim code can cancel the offset whatever the line's level at mid
    lastrack::Params params = lastrack::read_params(params_path);
    double reach = std::max(std::fabs(params.threshold_mv.front()), std::fabs(params.threshold_mv.back()));
    out_of_range(test, 0, 2 * reach, 0);
    out_of_range(test, 3, -2 * reach, 31);
    return test.passed();
}

// (c) Decision-to-code latency in word clocks
// With the level overridden to full scale every error decision is 0, so the detector's sum over a
// word reduces to d(15) - d(-1), which the bench knows from the data decisions. With a proportional
// gain of a whole code a unit of the sum and no integral path each nonzero sum moves the code by one step.
bool case_latency() {
    Case test("decision_to_code_latency");
    LinkOptions options = ordinary_options(31);
    options.rj_ui_rms = 0;
    options.drift = false;
    Link link(params_path, options);
    if (!bring_up(link, test)) return false;

    link.write_register(LOOP_GAINS, 0x010A);
    link.write_register(LEVEL, 63);
    link.write_register(CONTROL, link.read_register(CONTROL) | LEVEL_OVERRIDE);
    link.step(100);
    test.check(link.codes().level == 63, "level overridden to 63");

    link.decisions().clear();
    link.rx_groups().clear();
    link.code_changes().clear();
    link.record_decisions(true);
    link.step(400);
    link.record_decisions(false);

    // Gather the data decisions of each rclk_250 group
    auto decisions = link.decisions();
    std::sort(decisions.begin(), decisions.end(), [](auto& a, auto& b) { return a.time_ps < b.time_ps; });
    auto& groups = link.rx_groups();
    std::vector<std::vector<int>> group_bits(groups.size());
    size_t next = 0;
    for (size_t g = 0; g < groups.size(); ++g) {
        double end = groups[g].last_decision_ps + 250;
        while (next < decisions.size() && decisions[next].time_ps <= end) {
            if (g > 0) group_bits[g].push_back(decisions[next].decided);
            ++next;
        }
    }

    // Place each code change on its rclk_125 edge
    std::vector<size_t> edges;
    for (size_t g = 0; g < groups.size(); ++g)
        if (groups[g].word_edge) edges.push_back(g);
    std::map<size_t, int> change_at;
    for (auto& change : link.code_changes())
        for (size_t g : edges)
            if (std::fabs(change.time_ps - groups[g].time_ps) < 1) change_at[g] = code_step(change.from, change.to);

    // Try words ending on either group of the rclk_125 cycle and a delay of 0 to 4 rclk_125 edges
    // A word is the 16 data decisions of two groups, and its sum is its last bit less the last bit of the word before.
    int found = -1, found_alignment = -1;
    long steps = 0;
    double worst = 0;
    for (int alignment = 0; alignment < 2 && found < 0; ++alignment) {
        for (int delay = 0; delay <= 4 && found < 0; ++delay) {
            long matched = 0, missed = 0;
            double latency = 0;
            size_t previous_end = 0;
            for (size_t g = 2; g < groups.size(); ++g) {
                if (groups[g].word_edge != (alignment == 0)) continue;
                bool full = group_bits[g].size() == 8 && group_bits[g - 1].size() == 8;
                bool previous_full = previous_end > 0 && group_bits[previous_end].size() == 8;
                int sum = full && previous_full ? group_bits[g].back() - group_bits[previous_end].back() : 0;
                bool usable = full && previous_full;
                previous_end = g;
                if (!usable) continue;

                // Find the delay-th rclk_125 edge at or after the word's end
                auto first = std::lower_bound(edges.begin(), edges.end(), g);
                if (first + delay >= edges.end()) break;
                size_t edge = *(first + delay);
                int seen = change_at.count(edge) ? change_at[edge] : 0;
                if (seen == sum) {
                    if (sum != 0) {
                        ++matched;
                        latency = std::max(latency, (groups[edge].time_ps - groups[g].last_decision_ps) / 8000.0);
                    }
                } else {
                    ++missed;
                }
            }
            if (missed == 0 && matched > 0) {
                found = delay;
                found_alignment = alignment;
                steps = matched;
                worst = latency;
            }
        }
    }
    test.note(text(groups.size()) + " groups, " + text(link.code_changes().size()) + " code changes");
    if (!test.check(found >= 0, "every code step follows its word's detector sum, rising code for a positive sum"))
        return false;
    test.check(steps >= 50, text(steps) + " steps compared, words ending " +
                                (found_alignment == 0 ? "on" : "between") + " rclk_125 edges, code " + text(found) +
                                " edges later");
    test.check(worst <= 2.0, "latency from a word's last decision to its code change " + fixed(worst) + " word clocks");
    return test.passed();
}

// Enter idle, wait, and wake, with user traffic running throughout
struct IdleRecord {
    long idle_valid = 0;
    long ready_after = -1;
    long first_valid = -1;
    bool code_held = true;
    bool ready_low = true;
};

IdleRecord idle_and_wake(Link& link, Traffic& traffic, long idle_words, long after_words) {
    IdleRecord record;
    link.set_idle_req(true);
    bool closed_seen = false;
    lastrack::Codes closed{};
    for (long i = 0; i < idle_words; ++i) {
        long good = traffic.good;
        traffic.step(link);
        auto codes = link.codes();
        if (i > 0 && link.tx_ready()) record.ready_low = false;
        if (traffic.good != good && traffic.in_flight.empty() && closed_seen) ++record.idle_valid;
        if (!codes.rxck_en && !codes.bias_en) {
            if (!closed_seen) closed = codes;
            closed_seen = true;
            if (codes.pi_code != closed.pi_code || codes.level != closed.level || codes.trim != closed.trim)
                record.code_held = false;
        }
    }
    link.set_idle_req(false);
    for (long i = 0; i < after_words; ++i) {
        traffic.step(link);
        if (record.ready_after < 0 && link.tx_ready()) record.ready_after = i + 1;
        if (record.first_valid < 0 && link.rx_valid()) record.first_valid = i + 1;
    }
    return record;
}

// (d) Ordinary wakes and a wake with a gained divider edge
bool case_wake_boundary() {
    Case test("wake_boundary");
    Link link(params_path, ordinary_options(41));
    if (!bring_up(link, test)) return false;
    Traffic traffic;
    traffic.step(link, 300);
    int held = boundary_of(link.read_register(STATUS));
    test.note("boundary found at ALIGN " + text(held));

    // Learn the restart shift at the first wake
    idle_and_wake(link, traffic, 300, 300);
    uint16_t wake = link.read_register(WAKE);
    uint16_t status = link.read_register(STATUS);
    int learned_shift = (wake >> 4) & 15;
    test.note("first wake: boundary " + text(wake & 15) + ", learned shift " + text(learned_shift));
    test.check((wake >> 8) & 1, "restart shift learned at the first wake");
    test.check(!slip_of(status), "no slip at the first wake");
    test.check((wake & 15) == ((held + learned_shift) & 15), "boundary recorded in STATUS and WAKE");
    held = wake & 15;

    // An ordinary wake lands at the learned shift
    idle_and_wake(link, traffic, 300, 300);
    wake = link.read_register(WAKE);
    status = link.read_register(STATUS);
    test.note("ordinary wake: boundary " + text(wake & 15));
    test.check((wake & 15) == ((held + learned_shift) & 15), "ordinary wake found at the expected offset");
    test.check(!slip_of(status), "no slip on the ordinary wake");
    test.check(boundary_of(status) == (wake & 15), "STATUS holds the boundary of the last wake");
    held = wake & 15;

    // A gained edge rotates the word by two bits and must be flagged
    link.options().wake_slip_edges = 1;
    idle_and_wake(link, traffic, 300, 300);
    wake = link.read_register(WAKE);
    status = link.read_register(STATUS);
    int departure = ((wake & 15) - ((held + learned_shift) & 15) + 16) & 15;
    test.note("wake with a gained edge: boundary " + text(wake & 15));
    test.check(departure == 2 || departure == 14, "gained edge found two bits from the expected offset");
    test.check(slip_of(status), "STATUS.slip set for the gained edge");
    test.check(traffic.bad == 0 && traffic.extra == 0, "user words through all three wakes: " + traffic.summary());

    // Clear the flag by writing one to it
    link.write_register(STATUS, 1 << 10);
    test.check(!slip_of(link.read_register(STATUS)), "STATUS.slip cleared by writing 1");
    return test.passed();
}

// (e) 100 us of idle under drift, with tracking bursts
bool case_long_idle() {
    Case test("long_idle_bursts");
    Link link(params_path, ordinary_options(51));
    if (!bring_up(link, test)) return false;
    Traffic traffic;
    traffic.step(link, 300);
    int code_before = link.codes().pi_code;
    int bursts_before = link.read_register(BURST_COUNT);
    auto record = idle_and_wake(link, traffic, 12500, 400);
    int bursts = link.read_register(BURST_COUNT) - bursts_before;
    int moved = code_step(code_before, link.codes().pi_code);
    uint16_t status = link.read_register(STATUS);
    test.note(text(bursts) + " bursts, code moved " + text(moved) + ", first word valid " + text(record.first_valid) +
              " words after idle_req fell");
    test.check(bursts == 3, "a tracking burst after every 4000 words (32 us) of idle");
    test.check(moved <= -3 && moved >= -10, "code followed the drift through idle (6.4 codes expected)");
    test.check(!slip_of(status), "no slip after the bursts");
    test.check(record.first_valid > 0 && record.first_valid <= 64, "first valid word within 64 words of the wake");
    test.check(traffic.bad == 0 && traffic.extra == 0, "user words: " + traffic.summary());
    return test.passed();
}

// (f) Constant words for 100 us each under drift
bool case_constant_words() {
    Case test("constant_words");
    Link link(params_path, ordinary_options(61));
    if (!bring_up(link, test)) return false;
    Traffic traffic;
    traffic.use_constant = true;
    for (uint16_t word : {uint16_t(0x0000), uint16_t(0xFFFF), uint16_t(0x5555)}) {
        traffic.constant = word;
        int code_before = link.codes().pi_code;
        traffic.step(link, 12500);
        int moved = code_step(code_before, link.codes().pi_code);
        char name[16];
        std::snprintf(name, sizeof name, "0x%04X", word);
        test.check(traffic.bad == 0 && traffic.extra == 0 && traffic.good >= traffic.taken - 16,
                   std::string(name) + ": " + traffic.summary());
        test.check(moved <= -3 && moved >= -10, std::string(name) + ": code followed the drift by " + text(moved) +
                                                    " codes (6.4 expected)");
    }
    return test.passed();
}

// (g) The last word before idle is received
bool case_last_word() {
    Case test("last_word_before_idle");
    Link link(params_path, ordinary_options(71));
    if (!bring_up(link, test)) return false;
    Traffic traffic;
    traffic.step(link, 500);
    link.set_idle_req(true);
    bool taken_at_request = link.tx_ready();
    traffic.step(link, 1);
    uint16_t last = traffic.last_taken;
    long in_flight = static_cast<long>(traffic.in_flight.size());
    bool closed = false;
    for (int i = 0; i < 200 && !closed; ++i) {
        traffic.step(link, 1);
        closed = !link.codes().rxck_en;
    }
    test.check(taken_at_request, "the word presented with idle_req was taken");
    test.note(text(in_flight) + " words in flight at the request, last word " + text(last));
    test.check(closed, "receive gate closed");
    test.check(traffic.in_flight.empty() && traffic.bad == 0 && traffic.extra == 0,
               "every word up to the last received before the gate closed: " + traffic.summary());
    auto codes = link.codes();
    test.check(codes.fwd_en, "forwarded clock still running when the gate closed");
    link.set_idle_req(false);
    traffic.step(link, 200);
    return test.passed();
}

// (h) tx_ready and rx_valid around idle
bool case_ready_valid() {
    Case test("ready_and_valid_around_idle");
    Link link(params_path, ordinary_options(81));
    if (!bring_up(link, test)) return false;
    Traffic traffic;
    traffic.step(link, 300);
    auto record = idle_and_wake(link, traffic, 4500, 300);
    test.note("tx_ready rose " + text(record.ready_after) + " words after idle_req fell");
    test.check(record.ready_low, "tx_ready low through idle and the tracking burst");
    test.check(record.idle_valid == 0, "rx_valid low through idle, the burst and its marker");
    test.check(record.ready_after >= 35 && record.ready_after <= 37, "tx_ready rises at wake step 35");
    test.check(traffic.bad == 0 && traffic.extra == 0 && traffic.good >= traffic.taken - 16,
               "words sent straight after the wake received: " + traffic.summary());
    return test.passed();
}

// (i) Idle changes no code and waking does not retrain
bool case_idle_keeps_codes() {
    Case test("idle_keeps_codes");
    Link link(params_path, ordinary_options(91));
    if (!bring_up(link, test)) return false;
    Traffic traffic;
    traffic.step(link, 300);
    int retries = link.read_register(CAL_STATUS);
    int scan = link.read_register(CENTRE), scan_odd = link.read_register(CENTRE_ODD);
    auto before = link.codes();

    // Watch the sequencer and the codes through idle and the wake
    bool stayed_ready = true;
    bool held = true;
    bool reopened = false;
    lastrack::Codes closed{}, at_open{};
    bool closed_seen = false;
    link.set_idle_req(true);
    for (int i = 0; i < 6000; ++i) {
        if (i == 5000) link.set_idle_req(false);
        traffic.step(link);
        auto codes = link.codes();
        if (state_of(link.read_register(STATUS)) != READY) stayed_ready = false;
        if (!codes.rxck_en && !codes.bias_en && !closed_seen) {
            closed = codes;
            closed_seen = true;
        }
        if (closed_seen && !codes.rxck_en && !reopened &&
            (codes.pi_code != closed.pi_code || codes.level != closed.level || codes.trim != closed.trim ||
             codes.data_offset != closed.data_offset))
            held = false;
        if (codes.data_offset != before.data_offset) held = false;
        if (closed_seen && codes.rxck_en && !reopened) {
            reopened = true;
            at_open = codes;
        }
    }
    auto after = link.codes();
    test.check(closed_seen && reopened, "link went idle and woke");
    test.check(held, "interpolator code, trims, level and data offset held while idle, tracking bursts included");
    test.check(at_open.pi_code == closed.pi_code && at_open.level == closed.level,
               "the wake opens at the held code and level");
    test.check(after.trim == before.trim, "trims unchanged through idle and wake");
    test.check(after.data_offset == before.data_offset && link.read_register(CENTRE) == scan &&
                   link.read_register(CENTRE_ODD) == scan_odd,
               "data offsets " + text(after.data_offset[0]) + " and " + text(after.data_offset[1]) +
                   " unchanged and the eye not scanned again at wake");
    test.check(stayed_ready && link.read_register(CAL_STATUS) == retries, "no retraining: READY throughout");
    test.check(traffic.bad == 0 && traffic.extra == 0, "user words: " + traffic.summary());
    return test.passed();
}

// (k) A loop that slips cycles is not taken for lock
// The bench turns the code with the pi override throughout ACQUIRE, one code a word, so that it
// passes through every code four times a lock window and comes back to where the window began.
bool case_turning_code_not_locked() {
    Case test("turning_code_not_locked");
    Link link(params_path, ordinary_options(111));
    long waited = 0;
    while (state_of(link.read_register(STATUS)) != ACQUIRE && waited++ < 8000) link.step(1);
    if (!test.check(state_of(link.read_register(STATUS)) == ACQUIRE, "ACQUIRE reached")) return false;
    link.write_register(CONTROL, link.read_register(CONTROL) | PI_OVERRIDE);
    bool left = false;
    int turned = 0;
    int previous = link.codes().pi_code;

    // Keep the target 24 codes ahead, rewritten every 8 words so that it crosses its synchroniser
    for (int i = 0; i < 1600 && !left; ++i) {
        if (i % 8 == 0) link.write_register(PI_CODE, (link.codes().pi_code + 24) % 64);
        else link.step(1);
        turned += code_step(previous, link.codes().pi_code);
        previous = link.codes().pi_code;
        left = state_of(link.read_register(STATUS)) != ACQUIRE;
    }
    test.note("code turned by " + text(turned) + " codes");
    test.check(turned >= 1500, "code kept turning, one code a word over six lock windows");
    test.check(!left, "sequencer stayed in ACQUIRE while the code turned");
    link.write_register(CONTROL, link.read_register(CONTROL) & ~PI_OVERRIDE);
    bring_up(link, test);
    return test.passed();
}

// (l) Sinusoidal jitter of 0.3 UIpp at 2 MHz with random jitter and drift
// A loop that slips a cycle shifts every word by a bit, so the words after it arrive wrong.
bool case_sinusoidal_jitter() {
    Case test("sinusoidal_jitter");
    LinkOptions options = ordinary_options(121);
    options.sj_uipp = 0.3;
    Link link(params_path, options);
    if (!bring_up(link, test)) return false;

    // Follow the code's travel, unwrapped, against what the jitter and drift ask of it
    Traffic traffic;
    int previous = link.codes().pi_code;
    long travel = 0, high = 0, low = 0;
    for (int i = 0; i < 12500; ++i) {
        traffic.step(link);
        int code = link.codes().pi_code;
        travel += code_step(previous, code);
        previous = code;
        high = std::max(high, travel);
        low = std::min(low, travel);
    }
    test.note("code travel from " + text(low) + " to " + text(high) + " codes, ending at " + text(travel));
    test.check(high - low <= 24, "code stays within 24 codes, no cycle slip (about 10 codes of jitter, 6 of drift)");
    test.check(!fifo_error_of(link.read_register(STATUS)), "no FIFO error");
    test.check(traffic.bad == 0 && traffic.extra == 0 && traffic.good >= traffic.taken - 16,
               "user words: " + traffic.summary());
    return test.passed();
}

// (j) Register writes, reads and overrides
bool case_registers() {
    Case test("registers");
    Link link(params_path, ordinary_options(101));
    link.step(4);

    // Reset values
    test.check(link.read_register(CONTROL) == 0x018C, "CONTROL resets to 0x018C");
    test.check(link.read_register(LOOP_GAINS) == 0x0113, "LOOP_GAINS resets to 0x0113");
    test.check(link.read_register(TIMEOUT_CAL) == 4096, "TIMEOUT_CAL resets to 4096");
    test.check(link.read_register(TIMEOUT_ACQUIRE) == 16384, "TIMEOUT_ACQUIRE resets to 16384");
    test.check(link.read_register(TIMEOUT_CENTRE) == 16384, "TIMEOUT_CENTRE resets to 16384");
    test.check(link.read_register(TIMEOUT_ALIGN) == 1024, "TIMEOUT_ALIGN resets to 1024");
    test.check(link.read_register(DATA_OFFSET) == 0x4040 && link.codes().data_offset == std::array<int, 2>{64, 64},
               "DATA_OFFSET resets to the zero-offset code 64 for de and do");

    // Write and read back
    link.write_register(TIMEOUT_ALIGN, 0x0345);
    test.check(link.read_register(TIMEOUT_ALIGN) == 0x0345, "TIMEOUT_ALIGN reads back");
    link.write_register(TIMEOUT_ALIGN, 1024);
    link.write_register(LOOP_GAINS, 0xFFFF);
    test.check(link.read_register(LOOP_GAINS) == 0xF37F, "LOOP_GAINS keeps only its fields");
    link.write_register(LOOP_GAINS, 0x0113);
    if (!bring_up(link, test)) return false;

    // Interpolator override walks one code a word to the target and holds it
    int start = link.codes().pi_code;
    int target = (start + 6) % 64;
    link.write_register(PI_CODE, target);
    link.write_register(CONTROL, link.read_register(CONTROL) | PI_OVERRIDE);
    bool single_steps = true;
    int previous = link.codes().pi_code;
    for (int i = 0; i < 40; ++i) {
        link.step(1);
        int code = link.codes().pi_code;
        if (std::abs(code_step(previous, code)) > 1) single_steps = false;
        previous = code;
    }
    test.check(single_steps && link.codes().pi_code == target, "pi override walks to " + text(target) + " a step a word");
    test.check(link.read_register(PI_CODE) == target, "PI_CODE reads the overridden code");
    link.write_register(CONTROL, link.read_register(CONTROL) & ~PI_OVERRIDE);
    link.step(400);
    int back = code_step(start, link.codes().pi_code);
    test.check(std::abs(back) <= 4, "loop pulls the code back after the override (" + text(back) + " codes off)");

    // Trim override replaces the calibrated trims while it is set
    auto calibrated = link.codes().trim;
    link.write_register(TRIM_DE, 7);
    link.write_register(TRIM_DO, 9);
    link.write_register(TRIM_EE, 21);
    link.write_register(TRIM_EO, 25);
    link.write_register(CONTROL, link.read_register(CONTROL) | TRIM_OVERRIDE);
    link.step(2);
    auto trims = link.codes().trim;
    test.check(trims[0] == 7 && trims[1] == 9 && trims[2] == 21 && trims[3] == 25, "trim override reaches the slicers");
    test.check(link.read_register(TRIM_EE) == 21, "TRIM_EE reads the overridden trim");
    link.write_register(CONTROL, link.read_register(CONTROL) & ~TRIM_OVERRIDE);
    link.step(2);
    test.check(link.codes().trim == calibrated, "calibrated trims return when the override is cleared");

    // Data offsets: the trained codes read back, the override reaches the slicers and returns
    auto trained = link.codes().data_offset;
    bool between = true;
    for (int parity = 0; parity < 2; ++parity) {
        uint16_t scan = link.read_register(parity ? CENTRE_ODD : CENTRE);
        int early = scan & 127, late = (scan >> 7) & 127;
        test.note(std::string(parity ? "do" : "de") + " offset " + text(trained[parity]) + ", first edges " + text(early) +
                  " and " + text(late));
        between &= early < trained[parity] && trained[parity] < late;
    }
    test.check(link.read_register(DATA_OFFSET) == (trained[1] << 8 | trained[0]), "DATA_OFFSET reads the trained codes");
    test.check(between, "each trained code lies between its first edges in CENTRE and CENTRE_ODD");
    std::array<int, 2> forced{trained[0] > 64 ? 40 : 100, trained[1] > 64 ? 41 : 101};
    link.write_register(DATA_OFFSET, forced[1] << 8 | forced[0]);
    link.write_register(CONTROL, link.read_register(CONTROL) | OFFSET_OVERRIDE);
    link.step(2);
    test.check(link.codes().data_offset == forced && link.read_register(DATA_OFFSET) == (forced[1] << 8 | forced[0]),
               "data offset override reaches both slicers and reads back");
    link.write_register(CONTROL, link.read_register(CONTROL) & ~OFFSET_OVERRIDE);
    link.step(2);
    test.check(link.codes().data_offset == trained, "trained data offsets return when the override is cleared");

    // Level override, then adaptation back to where it was
    int level = link.codes().level;
    link.write_register(LEVEL, level + 6);
    link.write_register(CONTROL, link.read_register(CONTROL) | LEVEL_OVERRIDE);
    link.step(20);
    test.check(link.codes().level == level + 6 && link.read_register(LEVEL) == level + 6, "level override applied");
    link.write_register(CONTROL, link.read_register(CONTROL) & ~LEVEL_OVERRIDE);
    link.step(1500);
    test.check(std::abs(link.codes().level - level) <= 2, "level adapts back to " + text(level) + " (now " +
                                                            text(link.codes().level) + ")");

    // Loop enable off holds the code under drift
    link.write_register(CONTROL, link.read_register(CONTROL) & ~LOOP_ENABLE);
    link.step(8);
    int held = link.codes().pi_code;
    link.step(2000);
    test.check(link.codes().pi_code == held, "code held with the loop disabled");
    link.write_register(CONTROL, link.read_register(CONTROL) | LOOP_ENABLE);

    // Clearing RUN returns to RESET, setting it trains again
    link.write_register(CONTROL, link.read_register(CONTROL) & ~RUN);
    link.step(4);
    auto codes = link.codes();
    test.check(state_of(link.read_register(STATUS)) == RESET && !codes.bias_en && codes.sst_park,
               "RUN cleared: RESET with bias off and drivers parked");
    link.write_register(CONTROL, link.read_register(CONTROL) | RUN);
    bring_up(link, test);
    return test.passed();
}


// Data slicers' distance from their own eye centres at the link's codes, the worse of de and do, from the
// bathtubs at 1e-12
// The loop's phase is taken as its mean over 256 words, so that neither drift nor dither moves the figure.
double centre_distance(const lastrack::Params& params, Link& link, double* loop_phase_ps = nullptr) {
    std::vector<double> phases;
    link.on_word = [&](Link& l) { phases.push_back(l.clock_phase_ps(l.time_ps()) - params.clock_edge_ps[lastrack::data_even]); };
    link.step(256);
    link.on_word = nullptr;
    lastrack::Codes codes = link.codes();
    double mean = 0;
    codes.pi_code = lastrack::code_at_mean_phase(params, phases, &mean);
    if (loop_phase_ps) *loop_phase_ps = mean;
    double distance = 0;
    for (int slicer : {lastrack::data_even, lastrack::data_odd}) {
        auto tub = lastrack::bathtub_at_codes(params, codes, link.options().offset_mv, 1, slicer, mean);
        distance = std::max(distance, std::fabs(lastrack::bathtub_opening(tub.offset_ps, tub.error_rate, 1e-12).centre()));
    }
    return distance;
}

// (m) Bring-up under 0.36 UIpp of sinusoidal jitter reaches READY at every seed
// Sinusoidal jitter at this amplitude sweeps the code over 10 to 14 codes inside a lock window, so a
// lock rule on the code's span would stop some seeds in FAULT with an open eye.
bool case_bring_up_under_jitter() {
    Case test("bring_up_under_jitter");
    for (unsigned seed = 131; seed < 137; ++seed) {
        LinkOptions options = ordinary_options(seed);
        options.sj_uipp = 0.36;
        options.sj_phase_rad = 2 * M_PI * (seed - 131) / 6;
        Link link(params_path, options);
        long words = run_until_settled(link, 40000);
        uint16_t status = link.read_register(STATUS);
        test.check(words >= 0 && state_of(status) == READY,
                   "seed " + text(seed) + ": READY after " + text(words) + " word clocks (STATUS " + text(status) + ")");
    }
    return test.passed();
}

// (n) CENTRE puts the data slicers on their eye centre whether the loop locks late or early of it
// A first run finds the offsets that centre the data slicers. Two more move the data slicers' clock
// edges against the error slicers' so that the loop's lock lies 70 ps late and 70 ps early of the data
// slicers' eye centre, and CENTRE must undo each. A fourth moves every clock edge so that the loop
// locks on the first code of a quadrant, where the interpolator's steps are least even. The drift stays
// off, so that the loop's code stays where each run puts it.
bool case_centre_late_and_early() {
    Case test("centre_late_and_early");
    lastrack::Params base = lastrack::read_params(params_path);
    double step = base.data_offset_ps[lastrack::offset_zero_code + 1] - base.data_offset_ps[lastrack::offset_zero_code];
    double found = 0, lock = 0;
    for (int run = 0; run < 4; ++run) {
        const char* names[] = {"as measured", "lock 70 ps late", "lock 70 ps early", "lock on code 16"};
        std::string name = names[run];
        double data_shift = run == 1 ? found + 70 : run == 2 ? found - 70 : 0;
        double clock_shift = run == 3 ? lock - base.pi_phase_ps[16] : 0;
        lastrack::Params params = base;
        for (int slicer = 0; slicer < 4; ++slicer) {
            double shift = clock_shift + (slicer == lastrack::data_even || slicer == lastrack::data_odd ? data_shift : 0);
            params.clock_edge_ps[slicer] = std::fmod(params.clock_edge_ps[slicer] + shift + 3000, 1000);
        }
        LinkOptions options = ordinary_options(141);
        options.drift = false;
        Link link(params, options);
        long words = run_until_settled(link, 40000);
        if (!test.check(words >= 0 && state_of(link.read_register(STATUS)) == READY, name + ": READY")) return false;
        auto codes = link.codes().data_offset;
        double offset = (params.data_offset_ps[codes[0]] + params.data_offset_ps[codes[1]]) / 2;
        double phase = 0;
        double distance = centre_distance(params, link, &phase);
        test.note(name + ": loop at " + fixed(phase, 1) + " ps (code " + text(link.codes().pi_code) + "), offset codes " +
                  text(codes[0]) + " and " + text(codes[1]) + " (mean " + fixed(offset, 1) + " ps), " + fixed(distance, 1) +
                  " ps from the eye centre");
        test.check(distance <= 16, name + ": within 16 ps of the eye centre");
        if (run == 0) {
            found = offset;
            lock = phase;
        } else if (run < 3) {
            double wanted = run == 1 ? -70 : 70;
            test.check(std::fabs(offset - wanted) <= 2.5 * step, name + ": offset " + fixed(offset, 1) + " ps against " +
                                                                      fixed(wanted, 0) + " ps");
        } else {
            test.check(std::fabs(std::remainder(phase - base.pi_phase_ps[16], 1000.0)) <= 20,
                       name + ": loop within 20 ps of code 16's phase");
        }
    }
    return test.passed();
}

// (o) An offset range that cannot hold the eye ends in the CENTRE time-out and FAULT
bool case_centre_timeout() {
    Case test("centre_timeout");
    lastrack::Params params = lastrack::read_params(params_path);
    for (double& offset : params.data_offset_ps) offset *= 0.3;
    Link link(params, ordinary_options(151));
    long centre_start = -1;
    while (link.words() < 40000) {
        int state = state_of(link.read_register(STATUS));
        if (state == CENTRE_SCAN && centre_start < 0) centre_start = link.words();
        if (state == FAULT || state == READY) break;
        link.step(1);
    }
    uint16_t status = link.read_register(STATUS);
    int timeout = link.read_register(TIMEOUT_CENTRE);
    int retries = link.read_register(CENTRE) >> 12;
    long fault_word = link.words() - centre_start;
    test.note("FAULT " + text(fault_word) + " words after CENTRE began, " + text(retries) + " scans started again");
    test.check(state_of(status) == FAULT, "sequencer in FAULT");
    test.check(fault_phase_of(status) == CENTRE_SCAN, "fault phase CENTRE");
    test.check(centre_start >= 0 && std::labs(fault_word - timeout) <= 4, "fault at the time-out of " + text(timeout) + " words");
    test.check(retries > 0, "scan started again after an edge beyond the range");
    link.step(500);
    test.check(state_of(link.read_register(STATUS)) == FAULT && !link.tx_ready(), "stays in FAULT");
    return test.passed();
}

// (p) The trim search keeps the neighbour whose threshold lies nearer zero
// Thresholds are set around the line's level at mid, one step of 3.2 mV a code, with 1.5 mV of noise. With
// the step's zero 0.8 mV below code 16, truncation keeps 15 (-2.4 mV) and rounding 16 (+0.8 mV); with it 2.4 mV
// below, both keep 15 (-0.8 mV).
bool case_rounding_step() {
    Case test("rounding_step");
    lastrack::Params base = lastrack::read_params(params_path);
    base.noise_mv_rms = 1.5;

    // Find the line's level at mid where the slicers decide during calibration, at interpolator code 0
    // The level at mid ripples by about 2 mV across the bit on the measured pulse, so it is read at the
    // slicers' own instants.
    lastrack::Channel line(base, 0);
    for (int k = 0; k < 64; ++k) line.launch(0.5);
    double mid = 0;
    for (double edge : base.clock_edge_ps) mid += line.voltage(line.launch_time(40) + edge + base.decision_lag_ps) / 4;
    for (auto [above, expected] : {std::pair<double, int>{0.8, 16}, std::pair<double, int>{2.4, 15}}) {
        lastrack::Params params = base;
        for (int code = 0; code < 32; ++code) params.threshold_mv[code] = mid + 3.2 * (code - 16) + above;
        params.level_mv[0] = 0;
        LinkOptions options = ordinary_options(161);
        options.offset_mv = {0, 0, 0, 0};
        Link link(params, options);
        while (link.words() < 8000 && state_of(link.read_register(STATUS)) <= OFFSET_CAL) link.step(1);
        auto trims = link.codes().trim;
        test.note("code 16 at " + fixed(above, 1) + " mV: trims " + text(trims[0]) + " " + text(trims[1]) + " " +
                  text(trims[2]) + " " + text(trims[3]));
        test.check(std::all_of(trims.begin(), trims.end(), [&](int trim) { return trim == expected; }),
                   "code 16 at " + fixed(above, 1) + " mV above the line: every trim at " + text(expected));
    }
    return test.passed();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMS\n");
        return 2;
    }
    params_path = argv[1];
    std::printf("logic bench on %s\n", params_path.c_str());

    std::vector<std::function<bool()>> cases = {case_bring_up,       case_offset_beyond_range, case_latency,
                                                case_wake_boundary,  case_long_idle,           case_constant_words,
                                                case_last_word,      case_ready_valid,         case_idle_keeps_codes,
                                                case_registers,      case_turning_code_not_locked,
                                                case_sinusoidal_jitter, case_bring_up_under_jitter,
                                                case_centre_late_and_early, case_centre_timeout, case_rounding_step};
    int failures = 0;
    for (auto& run : cases) {
        bool passed = false;
        try {
            passed = run();
        } catch (const std::exception& error) {
            std::printf("  FAIL %s\n", error.what());
        }
        if (!passed) ++failures;
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
