// Link model tests around the logic

#include <cmath>
#include <cstdio>
#include <deque>
#include <sstream>

#include "check.hpp"
#include "link.hpp"
#include "scenarios.hpp"

using namespace lastrack;

namespace {

std::string case_file = "tests/cases/model_synthetic.params";

// Encode a code as the contract's decoder does
void encode(int code, uint16_t& weights, bool& sign_i, bool& sign_q) {
    int quadrant = code / 16, step = code % 16;
    int on_i = quadrant % 2 == 0 ? 16 - step : step;
    weights = static_cast<uint16_t>((1u << on_i) - 1);
    sign_i = quadrant == 0 || quadrant == 3;
    sign_q = quadrant == 0 || quadrant == 1;
}

}  // namespace

TEST_CASE(every_code_decodes_back) {
    for (int code = 0; code < 64; ++code) {
        uint16_t weights;
        bool sign_i, sign_q;
        encode(code, weights, sign_i, sign_q);
        expect(decode_pi(weights, sign_i, sign_q) == code, "code " + std::to_string(code));
    }
}

TEST_CASE(patterns_of_no_code_fail) {
    expect_throws([] { decode_pi(0x00f0, true, true); }, "weights with a gap");
    expect_throws([] { decode_pi(0x0000, true, true); }, "no unit on I in quadrant 0");
    expect_throws([] { decode_pi(0x0000, false, false); }, "no unit on I in quadrant 2");
}

TEST_CASE(jitter_and_drift_have_their_size_and_sign) {
    LinkOptions options;
    options.sj_uipp = 0.4;
    options.sj_frequency_hz = 2e6;
    Link link(case_file, options);
    double base = link.params().clock_edge_ps[data_even] + link.params().pi_phase_ps[link.codes().pi_code];

    // A quarter period of 2 MHz is 125 ns, where the sine peaks at +0.2 UI
    expect_near(link.clock_phase_ps(125e3) - base, 100, 1e-6, "sinusoid at its crest");
    expect_near(link.clock_phase_ps(375e3) - base, -100, 1e-6, "sinusoid at its trough");
    link.options().sj_uipp = 0;
    link.options().drift = true;
    expect_near(link.clock_phase_ps(100e6) - base, 100, 1e-6, "0.2 UI of drift after 100 us");
}

TEST_CASE(link_trains_and_carries_words) {
    Conditions conditions;
    conditions.sj_uipp = 0;
    Link link(case_file, link_options(conditions));
    long words = bring_up(link, conditions.bring_up_limit_words);
    std::printf("model_link: tx_ready after %ld word clocks at pi code %d, level %d\n", words, link.codes().pi_code,
                link.codes().level);
    expect(link.codes().bias_en && link.codes().rxck_en && !link.codes().sst_mid, "running controls at tx_ready");

    // Send 500 words and find them in order among the valid words received
    std::deque<uint16_t> sent;
    long received = 0, matched = 0;
    uint16_t word = 0x1d2e;
    for (int k = 0; k < 600; ++k) {
        if (link.tx_ready() && k < 500) {
            word = static_cast<uint16_t>(word * 75 + 74);
            link.set_tx_word(word);
            sent.push_back(word);
        }
        link.step();
        if (link.rx_valid()) {
            ++received;
            if (!sent.empty() && link.rx_word() == sent.front()) {
                sent.pop_front();
                ++matched;
            }
        }
    }
    std::printf("model_link: %ld valid words received, %ld of them the 500 sent\n", received, matched);
    expect(matched == 500, "every word sent arrives in order");
}

TEST_CASE(gate_passes_no_pulse_in_idle) {
    Conditions conditions;
    Link link(case_file, link_options(conditions));
    bring_up(link, conditions.bring_up_limit_words);
    long before = link.pulses_passed();
    link.step(100);
    long running = link.pulses_passed() - before;
    expect(running >= 795 && running <= 805, "about one pulse a nanosecond while running");
    link.set_idle_req(true);
    link.step(200);
    before = link.pulses_passed();
    link.step(1000);
    expect(link.pulses_passed() == before, "no pulse passes in idle");
    expect(!link.codes().bias_en && link.codes().pi_park && !link.codes().fwd_en, "idle controls");
}

int main(int argc, char** argv) {
    if (argc > 1) case_file = argv[1];
    return run_cases("model_link");
}
