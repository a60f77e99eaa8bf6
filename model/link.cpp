// Link model around the logic

#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vlastrack_logic.h"
#include "verilated.h"

namespace lastrack {

namespace {

constexpr double ui = 500;
constexpr double period = 1000;
constexpr double tx_half_period = 2000;
constexpr double tx_latency_ps = 4000;   // clk_250 rising to the select edge of the cycle's first bit
constexpr double never = std::numeric_limits<double>::infinity();

// Skew of a slicer's clock against the reference edge, wrapped into (-500, 500]
double skew(double edge, double reference) {
    double d = std::fmod(edge - reference + 2 * period, period);
    return d > ui ? d - period : d;
}

}  // namespace

int decode_pi(uint16_t weights, bool sign_i, bool sign_q) {
    int on_i = 0;
    while (on_i < 16 && (weights >> on_i) & 1) ++on_i;
    if (on_i < 16 && (weights >> on_i) != 0) throw std::runtime_error("pi_w is not a thermometer code");
    int quadrant = sign_q ? (sign_i ? 0 : 1) : (sign_i ? 3 : 2);
    int step = quadrant % 2 == 0 ? 16 - on_i : on_i;
    if (step > 15) throw std::runtime_error("pi_w and the signs give no code");
    return quadrant * 16 + step;
}

Link::Link(const std::string& params_path, const LinkOptions& options) : Link(read_params(params_path), options) {}

Link::Link(const Params& params, const LinkOptions& options)
    : params_(params), options_(options), channel_(params, tx_latency_ps), logic_(std::make_unique<Vlastrack_logic>()),
      random_(options.seed) {
    // Start the divider in a state set by the seed, since it has no reset
    divider_ = static_cast<int>(random_() & 7);

    fwd_history_.push_back({-never, false});
    bias_history_.push_back({-never, false});
    park_history_.push_back({-never, true});
    logic_->clk_word = 0;
    logic_->clk_250 = 0;
    logic_->rclk_250 = (divider_ & 3) < 2;
    logic_->rclk_125 = (divider_ & 7) < 4;
    logic_->rst_n = 0;
    logic_->tx_word = 0;
    logic_->idle_req = 0;
    logic_->reg_addr = 0;
    logic_->reg_wdata = 0;
    logic_->reg_write = 0;
    logic_->rx_de = logic_->rx_do = logic_->rx_ee = logic_->rx_eo = 0;
    eval();
    next_rising_ = rising_time(edge_index_);

    // Hold reset, then release it between clk_word edges
    step(options_.reset_words);
    set_reset(false);
    // Write the settings asked for once the reset synchroniser has released the registers
    bool trims = options_.trim_override[0] >= 0;
    bool offsets = options_.data_offset_override[0] >= 0;
    if (options_.loop_gains < 0 && !offsets && !trims) return;
    step(3);
    if (options_.loop_gains >= 0) write_register(0x08, static_cast<uint16_t>(options_.loop_gains));
    if (offsets)
        write_register(0x12, static_cast<uint16_t>(options_.data_offset_override[0] | options_.data_offset_override[1] << 8));
    for (int slicer = 0; slicer < 4 && trims; ++slicer)
        write_register(0x03 + slicer, static_cast<uint16_t>(options_.trim_override[slicer]));
    uint16_t control = read_register(0x00);
    if (offsets) control |= 1 << 9;
    if (trims) control |= 1 << 6;
    write_register(0x00, control);
    if (options_.loop_gains >= 0 && read_register(0x08) != options_.loop_gains)
        throw std::runtime_error("LOOP_GAINS did not take the value written");
}

Link::~Link() { logic_->final(); }

void Link::set_reset(bool asserted) { logic_->rst_n = asserted ? 0 : 1; }
void Link::set_tx_word(uint16_t word) { logic_->tx_word = word; }
void Link::set_idle_req(bool request) { logic_->idle_req = request; }
bool Link::tx_ready() const { return logic_->tx_ready; }
uint16_t Link::rx_word() const { return logic_->rx_word; }
bool Link::rx_valid() const { return logic_->rx_valid; }

uint16_t Link::read_register(int address) {
    logic_->reg_addr = address;
    eval();
    return logic_->reg_rdata;
}

void Link::write_register(int address, uint16_t value) {
    logic_->reg_addr = address;
    logic_->reg_wdata = value;
    logic_->reg_write = 1;
    step(1);
    logic_->reg_write = 0;
    eval();
}

Codes Link::codes() const {
    Codes codes;
    codes.pi_code = code_;
    codes.trim = {logic_->trim_de, logic_->trim_do, logic_->trim_ee, logic_->trim_eo};
    codes.level = logic_->level;
    codes.data_offset = {logic_->offset_de, logic_->offset_do};
    codes.fwd_en = logic_->fwd_en;
    codes.sst_park = logic_->sst_park;
    codes.sst_mid = logic_->sst_mid;
    codes.bias_en = logic_->bias_en;
    codes.rxck_en = logic_->rxck_en;
    codes.pi_park = logic_->pi_park;
    return codes;
}

void Link::step(long words) {
    long target = word_count_ + words;
    while (word_count_ < target) next_event();
}

// Process the earliest event; TX clocks go first on a tie
void Link::next_event() {
    double fall = falling_pending_ ? next_falling_ : never;
    if (next_tx_ <= std::min(fall, next_rising_)) {
        now_ = next_tx_;
        tx_edge();
        next_tx_ += tx_half_period;
    } else if (fall <= next_rising_) {
        now_ = fall;
        falling_pending_ = false;
        clock_falling();
    } else {
        now_ = next_rising_;
        clock_rising();
        ++edge_index_;
        next_rising_ = rising_time(edge_index_);
    }
}

void Link::eval() {
    logic_->eval();

    // Decode the interpolator code and keep the phase continuous across 63 and 0
    try {
        int code = decode_pi(logic_->pi_w, logic_->pi_sign_i, logic_->pi_sign_q);
        code_valid_ = true;
        if (code != code_) {
            int delta = code - code_;
            if (delta > 32) --wraps_;
            if (delta < -32) ++wraps_;
            changes_.push_back({now_, code_, code});
            code_ = code;
        }
    } catch (const std::runtime_error&) {
        code_valid_ = false;
    }
    if (logic_->bias_en != bias_now_) {
        bias_now_ = logic_->bias_en;
        bias_history_.push_back({now_, bias_now_});
    }
}

// TX clocks: clk_250 every 4 ns, clk_word every 8 ns, both rising at t = 0
void Link::tx_edge() {
    long phase = tx_edges_++ % 4;
    bool word_rising = phase == 0;
    logic_->clk_250 = phase % 2 == 0;
    logic_->clk_word = phase < 2;
    eval();
    if (logic_->clk_250) {
        // Launch the cycle's 8 bits, with the line controls that the serialiser captures with them
        bool fwd = logic_->fwd_en, park = logic_->sst_park, mid = logic_->sst_mid;
        double start = now_ + tx_latency_ps;
        if (fwd != fwd_history_.back().on) fwd_history_.push_back({start, fwd});
        if (park != park_history_.back().on) park_history_.push_back({start, park});
        for (int k = 0; k < 4; ++k)
            for (int bit : {(logic_->tx_even >> k) & 1, (logic_->tx_odd >> k) & 1})
                channel_.launch(park || mid ? 0.5 : bit);
    }
    if (word_rising) {
        ++word_count_;
        if (on_word) on_word(*this);
    }
}

double Link::state_since(const std::vector<Control>& history, double t, bool& on) const {
    for (auto entry = history.rbegin(); entry != history.rend(); ++entry)
        if (entry->from_ps <= t) {
            on = entry->on;
            return entry->from_ps;
        }
    on = history.front().on;
    return -never;
}

bool Link::receiver_biased(double t) const {
    bool bias, park;
    double bias_since = state_since(bias_history_, t, bias);
    double park_since = state_since(park_history_, t, park);
    double settle = params_.bias_settle_ns * 1e3;
    return bias && !park && t >= bias_since + settle && t >= park_since + settle;
}

// Edges stop and start with the forwarded clock one path delay later
bool Link::forwarded_clock_runs(double t) const {
    double path = std::fmod(params_.clock_edge_ps[data_even] + params_.pi_phase_ps[code_], period);
    bool on;
    state_since(fwd_history_, t - path, on);
    return on;
}

double Link::clock_phase_ps(double t) const {
    double sj = options_.sj_uipp / 2 * ui * std::sin(2 * M_PI * options_.sj_frequency_hz * t * 1e-12 + options_.sj_phase_rad);
    double drift = options_.drift ? options_.drift_ui_per_us * ui * t * 1e-6 : 0.0;
    return params_.clock_edge_ps[data_even] + params_.pi_phase_ps[code_] + period * wraps_ + phase_shift_ps_ + sj + drift;
}

// Nominal rising edge n solves t = n * 1 ns + phase(t)
double Link::rising_time(long n) const {
    double t = n * period + clock_phase_ps(n * period);
    for (int k = 0; k < 2; ++k) t = n * period + clock_phase_ps(t);
    return t;
}

void Link::clock_rising() {
    double nominal = now_;
    bool runs = !logic_->pi_park && forwarded_clock_runs(nominal);
    rising_passed_ = false;
    if (!runs) return;
    if (!code_valid_) throw std::runtime_error("the interpolator runs on a pi_w pattern that decodes to no code");

    // Schedule this pulse's falling edge
    next_falling_ = nominal + skew(params_.clock_edge_ps[data_odd], params_.clock_edge_ps[data_even] + ui) + ui;
    falling_pending_ = true;
    double jitter = options_.rj_ui_rms * ui * gauss_(random_);

    // Pass whole pulses only, through the latch-based gate
    if (!gate_) {
        if (gate_was_open_) gate_closed_ = true;
        return;
    }
    rising_passed_ = true;
    gate_was_open_ = true;
    ++pulses_;

    // Count the pulse; a wake can gain or lose one edge on request
    int count = 1;
    if (gate_closed_) {
        gate_closed_ = false;
        count += options_.wake_slip_edges;
        options_.wake_slip_edges = 0;
    }
    for (int k = 0; k < count; ++k) divide();

    decide(data_even, nominal, jitter);
    decide(error_even, nominal, jitter);
}

void Link::divide() {
    divider_ = (divider_ + 1) & 7;
    bool rclk_250 = (divider_ & 3) < 2, rclk_125 = (divider_ & 7) < 4;
    bool rising_250 = rclk_250 && !logic_->rclk_250, falling_250 = !rclk_250 && logic_->rclk_250;

    // Launch the decisions held in the deserialisers on rclk_250 falling
    if (falling_250) {
        std::array<int, 4> packed{};
        for (int s = 0; s < 4; ++s)
            for (int k = 0; k < 4; ++k) packed[s] |= held_[s][k] << k;
        logic_->rx_de = packed[data_even];
        logic_->rx_do = packed[data_odd];
        logic_->rx_ee = packed[error_even];
        logic_->rx_eo = packed[error_odd];
        launched_last_ = held_last_;
    }
    logic_->rclk_250 = rclk_250;
    logic_->rclk_125 = rclk_125;
    eval();
    if (rising_250) groups_.push_back({now_, launched_last_, rclk_125});
}

void Link::clock_falling() {
    // Clock rxck_en through the two falling-edge flops into the gate latch
    gate_ = sync_second_;
    sync_second_ = sync_first_;
    sync_first_ = logic_->rxck_en;
    if (!rising_passed_) return;
    double jitter = options_.rj_ui_rms * ui * gauss_(random_);
    decide(data_odd, now_, jitter);
    decide(error_odd, now_, jitter);
}

void Link::decide(int slicer, double edge, double jitter) {
    int reference = slicer == data_even || slicer == error_even ? data_even : data_odd;
    bool error_slicer = slicer == error_even || slicer == error_odd;
    double offset = error_slicer ? 0.0 : params_.data_offset_ps[slicer == data_even ? logic_->offset_de : logic_->offset_do];
    double nominal = edge + skew(params_.clock_edge_ps[slicer], params_.clock_edge_ps[reference]) + offset +
                     params_.decision_lag_ps;
    double t = nominal + jitter;
    int trim = codes_trim(slicer);
    double threshold = params_.threshold_mv[trim] + options_.offset_mv[slicer] +
                       (error_slicer ? params_.level_mv[logic_->level] : 0.0);

    // Decide, or toss a coin while the receiver is unbiased
    int decided;
    bool biased = receiver_biased(t);
    if (biased) {
        double noise = options_.noise ? params_.noise_mv_rms * gauss_(random_) : 0.0;
        decided = channel_.voltage(t) + noise > threshold;
    } else {
        decided = static_cast<int>(random_() & 1);
    }

    // Shift the decision into its deserialiser
    auto& held = held_[slicer];
    std::rotate(held.begin(), held.begin() + 1, held.end());
    held[3] = decided;
    held_last_ = std::max(held_last_, t);

    // Record data decisions with their noiseless margin
    if (!recording_ || error_slicer || !biased) return;
    long bit = channel_.bit_at(nominal);
    if (bit < 0 || bit >= channel_.bits()) return;
    double sent = channel_.level(bit);
    if (sent != 0 && sent != 1) return;
    double v = channel_.voltage(nominal);
    double slope = channel_.slope(nominal);
    double rj = options_.rj_ui_rms * ui;
    double noise = options_.noise ? params_.noise_mv_rms : 0.0;
    Decision decision;
    decision.time_ps = nominal;
    decision.bit = bit;
    decision.sent = static_cast<int>(sent);
    decision.decided = decided;
    decision.margin_mv = sent ? v - threshold : threshold - v;
    decision.sigma_mv = std::sqrt(noise * noise + slope * slope * rj * rj);
    decisions_.push_back(decision);
}

int Link::codes_trim(int slicer) const {
    switch (slicer) {
    case data_even: return logic_->trim_de;
    case data_odd: return logic_->trim_do;
    case error_even: return logic_->trim_ee;
    default: return logic_->trim_eo;
    }
}

}  // namespace lastrack
