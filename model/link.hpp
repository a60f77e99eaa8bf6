// Link model around the logic
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "channel.hpp"
#include "params.hpp"

class Vlastrack_logic;

namespace lastrack {

struct LinkOptions {
    unsigned seed = 1;
    std::array<double, 4> offset_mv{};    // random offset of de do ee eo, input-referred
    double sj_uipp = 0;                   // sinusoidal data-to-clock jitter
    double sj_frequency_hz = 2e6;
    double sj_phase_rad = 0;
    bool drift = false;                   // clock-to-data ramp, continuing through idle
    double drift_ui_per_us = 0.002;       // 0.2 UI over 100 us
    double rj_ui_rms = 0;                 // random jitter of each clock edge
    bool noise = true;                    // noise_mv_rms at every decision
    int wake_slip_edges = 0;              // divider edges gained (+1) or lost (-1) at the next wake
    int reset_words = 4;                  // rst_n held low for this many word clocks at construction
    int loop_gains = -1;                  // LOOP_GAINS written after reset, or -1 for its reset value
    std::array<int, 2> data_offset_override{-1, -1};   // de and do offsets held by their override, or -1 to train
    std::array<int, 4> trim_override{-1, -1, -1, -1};   // trims held by their override, or -1 to calibrate
};

// Analog controls as the logic drives them
struct Codes {
    int pi_code = 0;
    std::array<int, 4> trim{};            // de do ee eo
    int level = 0;
    std::array<int, 2> data_offset{offset_zero_code, offset_zero_code};   // de and do clock offset codes
    bool fwd_en = false, sst_park = true, sst_mid = false, bias_en = false, rxck_en = false, pi_park = true;
};

// One rclk_250 rising edge and the decisions that it hands to the logic
struct RxGroup {
    double time_ps = 0;
    double last_decision_ps = 0;          // sampling instant of the group's last decision
    bool word_edge = false;               // also an rclk_125 rising edge
};

// A change of the interpolator code, at the rclk_125 rising edge that made it
struct CodeChange {
    double time_ps = 0;
    int from = 0, to = 0;
};

// A data decision with its noiseless margin, for the error-rate estimate
struct Decision {
    double time_ps = 0;                   // sampling instant without random jitter
    long bit = 0;                         // index of the line bit decided
    int sent = 0;
    int decided = 0;
    double margin_mv = 0;                 // signed: negative when the noiseless decision is wrong
    double sigma_mv = 0;                  // noise and random jitter through the waveform's slope
};

class Link {
public:
    Link(const Params& params, const LinkOptions& options);
    Link(const std::string& params_path, const LinkOptions& options);
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    // Advance by word clocks; inputs set before the call are seen at the first clk_word rising edge
    void step(long words = 1);
    long words() const { return word_count_; }
    double time_ps() const { return now_; }

    // Port side, on clk_word
    void set_reset(bool asserted);
    void set_tx_word(uint16_t word);
    void set_idle_req(bool request);
    bool tx_ready() const;
    uint16_t rx_word() const;
    bool rx_valid() const;
    uint16_t read_register(int address);
    void write_register(int address, uint16_t value);   // takes one word clock

    // Analog side
    Codes codes() const;
    const Params& params() const { return params_; }
    const Channel& channel() const { return channel_; }
    LinkOptions& options() { return options_; }
    void set_offset_mv(int slicer, double offset) { options_.offset_mv[slicer] = offset; }
    void shift_phase_ps(double delta) { phase_shift_ps_ += delta; }
    double clock_phase_ps(double t) const;              // deterministic clk_pi phase at time t
    bool receiver_biased(double t) const;

    // Records for cases and the error-rate estimate
    void record_decisions(bool on) { recording_ = on; }
    std::vector<Decision>& decisions() { return decisions_; }
    std::vector<RxGroup>& rx_groups() { return groups_; }
    std::vector<CodeChange>& code_changes() { return changes_; }
    std::function<void(Link&)> on_word;                 // called after every clk_word rising edge
    long pulses_passed() const { return pulses_; }

    Vlastrack_logic& logic() { return *logic_; }

private:
    struct Control {
        double from_ps;
        bool on;
    };

    void next_event();
    void tx_edge();
    void clock_rising();
    void clock_falling();
    void divide();
    void decide(int slicer, double edge, double jitter);
    void eval();
    int codes_trim(int slicer) const;
    double rising_time(long n) const;
    double state_since(const std::vector<Control>& history, double t, bool& on) const;
    bool forwarded_clock_runs(double t) const;

    Params params_;
    LinkOptions options_;
    Channel channel_;
    std::unique_ptr<Vlastrack_logic> logic_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    // Time and TX clocks
    double now_ = 0;
    long word_count_ = 0;
    double next_tx_ = 0;
    long tx_edges_ = 0;

    // Controls as the line and the receiver see them
    std::vector<Control> fwd_history_, bias_history_, park_history_;
    bool bias_now_ = false;

    // Receive clock, gate and divider
    int code_ = 0;
    bool code_valid_ = false;
    long wraps_ = 0;
    double phase_shift_ps_ = 0;
    long edge_index_ = 0;
    double next_rising_ = 0, next_falling_ = 0;
    bool falling_pending_ = false, rising_passed_ = false;
    int sync_first_ = 0, sync_second_ = 0, gate_ = 0;
    bool gate_was_open_ = false, gate_closed_ = false;
    int divider_ = 0;
    long pulses_ = 0;

    // Deserialisers
    std::array<std::array<int, 4>, 4> held_{};
    double held_last_ = 0, launched_last_ = 0;

    bool recording_ = false;
    std::vector<Decision> decisions_;
    std::vector<RxGroup> groups_;
    std::vector<CodeChange> changes_;
};

// Interpolator code from the decoder's outputs; throws on a pattern that no code gives.
int decode_pi(uint16_t weights, bool sign_i, bool sign_q);

}  // namespace lastrack
