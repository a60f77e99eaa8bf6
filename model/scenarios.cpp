// Model runs: training, jitter tolerance, wake, eye

#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <random>
#include <stdexcept>

#include "eye.hpp"
#include "margin.hpp"
#include "prbs.hpp"

namespace lastrack {

namespace {

constexpr double ui = 500;

// A data slicer's clock edge at the codes, modulo 1 ns, its clock offset included
double data_edge(const Params& params, const Codes& codes, int slicer) {
    return params.clock_edge_ps[slicer] + params.pi_phase_ps[codes.pi_code] + params.data_offset_ps[codes.data_offset[slicer]];
}

void trace_word(std::FILE* trace, Link& link) {
    Codes codes = link.codes();
    std::fprintf(trace, "%ld,%.3f,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", link.words(), link.time_ps() * 1e-3, codes.pi_code,
                 codes.trim[0], codes.trim[1], codes.trim[2], codes.trim[3], codes.level, codes.data_offset[0],
                 codes.data_offset[1], codes.bias_en, codes.rxck_en, codes.sst_mid, link.tx_ready());
}

// Seeded user words, so that a wrong word shows
struct WordSource {
    std::mt19937 random;
    explicit WordSource(unsigned seed) : random(seed * 7919u + 17u) {}
    uint16_t next() { return static_cast<uint16_t>(random() & 0xffff); }
};

}  // namespace

Conditions lane_conditions(const Conditions& conditions) {
    Conditions lane = conditions;
    lane.sj_uipp = 0;
    lane.drift = false;
    lane.offset_sigma_mv = 0;
    return lane;
}

LinkOptions link_options(const Conditions& conditions) {
    LinkOptions options;
    options.seed = conditions.seed;
    options.sj_uipp = conditions.sj_uipp;
    options.rj_ui_rms = conditions.rj_ui_rms;
    options.drift = conditions.drift;
    options.loop_gains = conditions.loop_gains;
    options.data_offset_override = conditions.data_offset_override;
    options.trim_override = conditions.trim_override;

    // Draw the slicers' random offsets from their own stream of the seed
    std::mt19937_64 random(conditions.seed * 1000003ull + 11);
    std::normal_distribution<double> gauss(0.0, conditions.offset_sigma_mv);
    for (double& offset : options.offset_mv) offset = gauss(random);
    return options;
}

long bring_up(Link& link, long limit_words, std::FILE* trace) {
    long start = link.words();
    while (!link.tx_ready()) {
        if (link.words() - start >= limit_words)
            throw std::runtime_error("no tx_ready within " + std::to_string(limit_words) + " word clocks");
        link.step();
        if (trace) trace_word(trace, link);
    }
    return link.words() - start;
}

FixedClock fixed_clock(const Params& params, const Channel& channel, const Codes& codes,
                       const std::array<double, 4>& offset_mv, double end_ps) {
    FixedClock clock;
    clock.de_edge_ps = data_edge(params, codes, data_even);

    // Decide at each data edge on the kick-free waveform, as the link does
    for (int slicer : {data_even, data_odd}) {
        double edge = data_edge(params, codes, slicer);
        double threshold = params.threshold_mv[codes.trim[slicer]] + offset_mv[slicer];
        for (double t = edge - 1000; t < end_ps; t += 1000)
            if (channel.voltage(t + params.decision_lag_ps) > threshold) clock.kicks.push_back(t);
    }
    std::sort(clock.kicks.begin(), clock.kicks.end());
    return clock;
}

SlicerEye eye_at_codes(const Params& params, const Codes& codes, const std::array<double, 4>& offset_mv) {
    Channel channel(params, 0);
    std::vector<int> bits = prbs7(127 * 4);
    for (int bit : bits) channel.launch(bit);
    FixedClock clock = fixed_clock(params, channel, codes, offset_mv, channel.launch_time(channel.bits()) + 1000);

    // Sample each data slicer at its own instant, skipping the first 127 bits while the line fills
    struct Sample {
        double t;
        double threshold;
        int sent;
    };
    std::vector<Sample> samples;
    for (int slicer : {data_even, data_odd}) {
        double phase = data_edge(params, codes, slicer) + params.decision_lag_ps;
        double threshold = params.threshold_mv[codes.trim[slicer]] + offset_mv[slicer];
        for (long k = 0; k * 1000.0 + phase < channel.launch_time(channel.bits()); ++k) {
            double t = k * 1000.0 + phase;
            long bit = channel.bit_at(t);
            if (bit >= 127 && bit < 127 * 3) samples.push_back({t, threshold, bits[bit]});
        }
    }

    // Take the height at the instants, then widen both sides while the eye stays open at the thresholds
    auto extremes = [&](double shift, double& low_one, double& high_zero, bool& open) {
        low_one = std::numeric_limits<double>::infinity();
        high_zero = -low_one;
        open = true;
        for (const auto& sample : samples) {
            double v = channel.slicer_input(sample.t + shift, clock.de_edge_ps, clock.kicks);
            if (sample.sent) low_one = std::min(low_one, v);
            else high_zero = std::max(high_zero, v);
            if ((v > sample.threshold) != (sample.sent == 1)) open = false;
        }
    };
    SlicerEye eye;
    double low_one, high_zero;
    bool open;
    extremes(0, low_one, high_zero, open);
    eye.height_mv = low_one - high_zero;
    if (!open) return eye;
    double left = 0, right = 0;
    for (double shift = -1; shift > -ui; shift -= 1) {
        extremes(shift, low_one, high_zero, open);
        if (!open) break;
        left = shift;
    }
    for (double shift = 1; shift < ui; shift += 1) {
        extremes(shift, low_one, high_zero, open);
        if (!open) break;
        right = shift;
    }
    eye.width_ui = (right - left) / ui;
    return eye;
}

int code_at_mean_phase(const Params& params, const std::vector<double>& phases, double* mean_ps) {
    if (phases.empty()) throw std::runtime_error("no clock phase to average");
    double sine = 0, cosine = 0;
    for (double phase : phases) {
        sine += std::sin(2 * M_PI * phase / 1000);
        cosine += std::cos(2 * M_PI * phase / 1000);
    }
    double mean = std::fmod(std::atan2(sine, cosine) / (2 * M_PI) * 1000 + 1000, 1000);
    double nearest = 1e9;
    int found = 0;
    for (int code = 0; code < 64; ++code) {
        double distance = std::fabs(std::remainder(params.pi_phase_ps[code] - mean, 1000.0));
        if (distance < nearest) {
            nearest = distance;
            found = code;
        }
    }
    if (mean_ps) *mean_ps = mean;
    return found;
}

TrainResult train(const Params& params, const Conditions& conditions, std::FILE* trace) {
    Link link(params, link_options(conditions));
    if (trace) std::fprintf(trace, "word,time_ns,pi_code,trim_de,trim_do,trim_ee,trim_eo,level,offset_de,offset_do,bias_en,rxck_en,sst_mid,tx_ready\n");

    // Follow the clock phase that the loop holds, with the jitter and drift taken out, over the last words
    constexpr size_t averaged_words = 256;
    std::deque<double> phases;
    link.on_word = [&](Link& l) {
        phases.push_back(l.clock_phase_ps(l.time_ps()) - params.clock_edge_ps[data_even]);
        if (phases.size() > averaged_words) phases.pop_front();
    };
    // Keep the codes of a bring-up that never reaches READY, which is a result and not a fault of the model
    TrainResult result;
    try {
        result.ready_words = bring_up(link, conditions.bring_up_limit_words, trace);
        result.ready = true;
    } catch (const std::runtime_error& error) {
        std::printf("model: %s; STATUS reads 0x%04x\n", error.what(), link.read_register(0x01));
        result.ready_words = link.words();
    }
    result.codes = link.codes();
    result.code_at_ready = result.codes.pi_code;
    if (!result.ready) return result;

    result.codes.pi_code = code_at_mean_phase(params, {phases.begin(), phases.end()}, &result.held_phase_ps);

    SlicerEye eye = eye_at_codes(params, result.codes, link.options().offset_mv);
    result.eye_height_mv = eye.height_mv;
    result.eye_width_ui = eye.width_ui;

    // Place each data slicer's eye at the target rate against its own sampling instant
    result.eye_open = true;
    for (int slicer : {data_even, data_odd}) {
        Bathtub tub = bathtub_at_codes(params, result.codes, link.options().offset_mv, 1, slicer, result.held_phase_ps);
        bool open = std::any_of(tub.error_rate.begin(), tub.error_rate.end(),
                                [&](double rate) { return rate <= conditions.target_error_rate; });
        result.eye_open = result.eye_open && open;
        if (open) result.openings[slicer] = bathtub_opening(tub.offset_ps, tub.error_rate, conditions.target_error_rate);
    }
    return result;
}

RateResult measure_rate(Link& link, long words, unsigned seed) {
    RateResult result;
    result.locked = true;

    // Send user words and collect the data decisions over the measured span
    WordSource source(seed);
    link.on_word = [&](Link& l) { l.set_tx_word(source.next()); };
    link.decisions().clear();
    link.record_decisions(true);
    link.step(words);
    link.record_decisions(false);
    link.on_word = nullptr;
    std::vector<double> margins, sigmas;
    for (const auto& decision : link.decisions()) {
        margins.push_back(decision.margin_mv);
        sigmas.push_back(decision.sigma_mv);
        result.wrong += decision.decided != decision.sent;
    }
    link.decisions().clear();
    result.decisions = static_cast<long>(margins.size());
    result.error_rate = mean_error_rate(margins, sigmas);
    return result;
}

namespace {

// Step the link to the next rising zero crossing of the sinusoid, so that an amplitude change moves no phase
void to_zero_crossing(Link& link) {
    const auto& options = link.options();
    auto angle = [&](double t) {
        double turns = options.sj_frequency_hz * t * 1e-12 + options.sj_phase_rad / (2 * M_PI);
        return turns - std::floor(turns);
    };
    double before = angle(link.time_ps());
    while (true) {
        link.step();
        double now = angle(link.time_ps());
        if (now < before) return;
        before = now;
    }
}

}  // namespace

JtolResult jitter_tolerance(const Params& params, const Conditions& conditions) {
    JtolResult result;
    const double step = conditions.grid_step_uipp;
    double ceiling = conditions.grid_top_uipp;
    for (unsigned seed : conditions.grid_seeds) {
        for (int phase = 0; phase < conditions.grid_phases; ++phase) {
            Conditions here = conditions;
            here.seed = seed;
            here.sj_uipp = conditions.grid_first_uipp;
            LinkOptions options = link_options(here);
            options.sj_phase_rad = 2 * M_PI * phase / conditions.grid_phases;
            Link link(params, options);
            GridRun run;
            std::printf("model: grid seed %u, sinusoid phase %d/%d: ", seed, phase, conditions.grid_phases);
            try {
                bring_up(link, conditions.bring_up_limit_words);
            } catch (const std::runtime_error&) {
                run.amplitudes.push_back(here.sj_uipp);
                run.passed.push_back(false);
                ceiling = std::min(ceiling, here.sj_uipp);
                std::printf("no tx_ready at %.2f UIpp\n", here.sj_uipp);
                result.runs.push_back(run);
                continue;
            }

            // Raise the amplitude on the locked link until a point fails or the lowest failure so far
            double worst = 0;
            for (int k = 0;; ++k) {
                double amplitude = conditions.grid_first_uipp + k * step;
                if (amplitude > ceiling + 1e-9 || amplitude > conditions.grid_top_uipp + 1e-9) break;
                if (k > 0) {
                    to_zero_crossing(link);
                    link.options().sj_uipp = amplitude;
                }
                link.step(conditions.grid_settle_words);
                RateResult rate = measure_rate(link, conditions.grid_measure_words, seed);
                bool passed = rate.error_rate <= conditions.target_error_rate;
                run.amplitudes.push_back(amplitude);
                run.passed.push_back(passed);
                worst = std::max(worst, rate.error_rate);
                if (!passed) {
                    ceiling = std::min(ceiling, amplitude);
                    std::printf("first failure at %.2f UIpp, %.3g over %ld decisions, %ld wrong\n", amplitude,
                                rate.error_rate, rate.decisions, rate.wrong);
                    break;
                }
            }
            if (run.passed.back())
                std::printf("passed to %.2f UIpp, worst estimate %.3g\n", run.amplitudes.back(), worst);
            std::fflush(stdout);
            result.runs.push_back(run);
        }
    }
    result.jtol_uipp = grid_tolerance(result.runs, step);
    return result;
}

JtolResult bring_up_tolerance(const Params& params, const Conditions& conditions) {
    JtolResult result;
    const double step = conditions.grid_step_uipp;
    double ceiling = conditions.bring_up_top_uipp;
    for (unsigned seed : conditions.grid_seeds) {
        GridRun run;
        for (int k = 0;; ++k) {
            double amplitude = conditions.bring_up_first_uipp + k * step;
            if (amplitude > ceiling + 1e-9) break;
            Conditions here = conditions;
            here.seed = seed;
            here.sj_uipp = amplitude;
            Link link(params, link_options(here));
            bool ready = true;
            try {
                bring_up(link, conditions.bring_up_limit_words);
            } catch (const std::runtime_error&) {
                ready = false;
            }
            run.amplitudes.push_back(amplitude);
            run.passed.push_back(ready);
            if (!ready) {
                ceiling = std::min(ceiling, amplitude);
                std::printf("model: bring-up seed %u: no tx_ready at %.2f UIpp, STATUS 0x%04x\n", seed, amplitude,
                            link.read_register(0x01));
                break;
            }
        }
        if (run.passed.back())
            std::printf("model: bring-up seed %u: READY at every amplitude to %.2f UIpp\n", seed, run.amplitudes.back());
        std::fflush(stdout);
        result.runs.push_back(run);
    }
    result.jtol_uipp = grid_tolerance(result.runs, step);
    return result;
}

Tracking tracking_error(const Params& params, const Conditions& conditions, double sj_uipp, long words) {
    Conditions here = conditions;
    here.sj_uipp = sj_uipp;
    Link link(params, link_options(here));
    bring_up(link, conditions.bring_up_limit_words);

    // Sample the clock's phase against the data once a word: the code's phase, the jitter and the drift
    std::vector<double> phases;
    link.on_word = [&](Link& l) { phases.push_back(l.clock_phase_ps(l.time_ps())); };
    link.step(words);
    link.on_word = nullptr;
    double mean = 0;
    for (double phase : phases) mean += phase;
    mean /= phases.size();
    Tracking result;
    double low = 0, high = 0;
    for (double phase : phases) {
        result.rms_ps += (phase - mean) * (phase - mean);
        low = std::min(low, phase - mean);
        high = std::max(high, phase - mean);
    }
    result.rms_ps = std::sqrt(result.rms_ps / phases.size());
    result.peak_to_peak_ps = high - low;
    return result;
}

CarryResult carry(const Params& trained_on, const Params& run_on, const Conditions& conditions) {
    CarryResult result;
    result.trained = train(trained_on, conditions);
    if (!result.trained.ready) return result;

    // Hold the trained trims and data offset while the link comes up on the other parameters
    Conditions held = conditions;
    held.trim_override = result.trained.codes.trim;
    held.data_offset_override = result.trained.codes.data_offset;
    Link link(run_on, link_options(held));
    try {
        bring_up(link, conditions.bring_up_limit_words);
    } catch (const std::runtime_error&) {
        return result;
    }
    result.ready = true;

    // Take the loop's mean code, then each data slicer's eye at it
    std::vector<double> phases;
    link.on_word = [&](Link& l) { phases.push_back(l.clock_phase_ps(l.time_ps()) - run_on.clock_edge_ps[data_even]); };
    link.step(256);
    link.on_word = nullptr;
    Codes codes = link.codes();
    double mean = 0;
    codes.pi_code = result.pi_code = code_at_mean_phase(run_on, phases, &mean);
    result.eye_open = true;
    for (int slicer : {data_even, data_odd}) {
        Bathtub tub = bathtub_at_codes(run_on, codes, link.options().offset_mv, 1, slicer, mean);
        bool open = std::any_of(tub.error_rate.begin(), tub.error_rate.end(),
                                [&](double rate) { return rate <= conditions.target_error_rate; });
        result.eye_open = result.eye_open && open;
        if (open) result.openings[slicer] = bathtub_opening(tub.offset_ps, tub.error_rate, conditions.target_error_rate);
    }
    result.rate = measure_rate(link, conditions.measure_words, conditions.seed);
    return result;
}

std::vector<double> second_interpolator_offsets(const Params& params, int loop_code) {
    auto phase = [&](int code) {
        int turns = code >= 0 ? code / 64 : -((63 - code) / 64);
        return params.pi_phase_ps[code - 64 * turns] + 1000.0 * turns;
    };

    // Take one interpolator code an offset code, so the second interpolator steps as the first does
    std::vector<double> offsets;
    for (int code = 0; code < offset_codes; ++code) offsets.push_back(phase(loop_code + code - offset_zero_code) - phase(loop_code));
    return offsets;
}

WakeResult wake(const Params& params, const Conditions& conditions, int instants, double idle_us) {
    const double sj_period_ps = 1e12 / 2e6;
    Link link(params, link_options(conditions));
    WakeResult result;
    try {
        bring_up(link, conditions.bring_up_limit_words);
    } catch (const std::runtime_error& error) {
        std::printf("model: %s, so no wake can follow\n", error.what());
        return result;
    }
    std::printf("model: ready after %ld word clocks\n", link.words());

    // Match valid words against the words taken, in order
    // The logic delivers one valid word for each user word taken, so a wrong word still stands for the
    // next one taken and is dropped with it; the words that follow are judged on their own.
    WordSource source(conditions.seed);
    std::deque<uint16_t> sent;
    long received = 0, first_good = -1, errors = 0, unexpected = 0;
    link.on_word = [&](Link& l) {
        if (!l.rx_valid()) return;
        ++received;
        if (sent.empty()) {
            ++unexpected;
            return;
        }
        if (l.rx_word() == sent.front()) {
            if (first_good < 0) first_good = l.words();
        } else {
            ++errors;
        }
        sent.pop_front();
    };
    auto traffic = [&](long words) {
        for (long k = 0; k < words; ++k) {
            if (link.tx_ready()) {
                uint16_t word = source.next();
                link.set_tx_word(word);
                sent.push_back(word);
            }
            link.step();
        }
    };
    traffic(2000);
    std::printf("model: %ld valid words before the first idle, %ld of them wrong, %ld with no word taken, %zu in flight\n",
                received, errors, unexpected, sent.size());

    for (int slip : {0, 1, -1}) {
        for (int instant = 0; instant < instants; ++instant) {
            // Enter idle, stay past a tracking burst, then leave at the chosen point of the sinusoid
            link.set_idle_req(true);
            traffic(static_cast<long>(idle_us * 1e6 / 8000));
            double target = sj_period_ps * instant / instants;
            while (std::fmod(link.time_ps(), sj_period_ps) < target ||
                   std::fmod(link.time_ps(), sj_period_ps) >= target + 8000)
                traffic(1);
            sent.clear();
            link.options().wake_slip_edges = slip;
            link.set_idle_req(false);
            traffic(1);
            long left = link.words();
            first_good = -1;
            while (first_good < 0 && link.words() - left < 400) traffic(1);

            WakeCase wake_case;
            wake_case.slip = slip;
            wake_case.sj_phase_ns = target * 1e-3;
            wake_case.words = first_good < 0 ? -1 : first_good - left;
            result.cases.push_back(wake_case);
            std::printf("model: wake at %.1f ns of the jitter period, slip %+d edge: ", target * 1e-3, slip);
            if (wake_case.words < 0) std::printf("no error-free word within 400 word clocks\n");
            else std::printf("first error-free word after %ld word clocks\n", wake_case.words);
            std::fflush(stdout);
            traffic(500);
        }
    }
    result.worst_words = 0;
    for (const auto& wake_case : result.cases) {
        if (wake_case.words < 0) {
            result.worst_words = -1;
            break;
        }
        result.worst_words = std::max(result.worst_words, wake_case.words);
    }
    return result;
}

ModelEye model_eye(const Params& params, const std::vector<int>& sent, int first, int last, const Codes& codes) {
    Channel channel(params, 0);
    for (int bit : sent) {
        if (bit != 0 && bit != 1) throw std::runtime_error("a sent bit is neither 0 nor 1");
        channel.launch(bit);
    }
    double end = channel.launch_time(channel.bits()) + channel.span_ps();
    FixedClock clock = fixed_clock(params, channel, codes, {0, 0, 0, 0}, end);

    // Sample the waveform on a 1 ps grid in seconds and volts, as the lane's eye code takes it
    std::vector<double> time, value;
    for (double t = 0; t <= end; t += 1) {
        time.push_back(t * 1e-12);
        value.push_back(channel.slicer_input(t, clock.de_edge_ps, clock.kicks) * 1e-3);
    }
    EyeSpec spec;
    spec.ui = params.ui_ps * 1e-12;
    spec.start = 0;
    spec.max_lag = (channel.peak_ps() + 1000) * 1e-12;
    spec.first = first;
    spec.last = last;
    spec.step = 1e-12;
    Eye eye = measure_eye(time, value, sent, spec);
    return {eye.height * 1e3, eye.width_ui, eye.lag * 1e12};
}

Bathtub bathtub_at_codes(const Params& params, const Codes& codes, const std::array<double, 4>& offset_mv,
                         double step_ps, int slicer, double loop_phase_ps) {
    Channel channel(params, 0);
    std::vector<int> bits = prbs7(127 * 3);
    for (int bit : bits) channel.launch(bit);
    std::vector<double> time, value;
    for (double t = 0; t < channel.launch_time(channel.bits()); t += 1) {
        time.push_back(t * 1e-12);
        value.push_back(channel.voltage(t) * 1e-3);
    }

    // Start at the first bit from 128 on that the slicer decides
    EyeSpec spec;
    spec.ui = ui * 1e-12;
    double phase = data_edge(params, codes, slicer) + params.decision_lag_ps;
    if (!std::isnan(loop_phase_ps)) phase += loop_phase_ps - params.pi_phase_ps[codes.pi_code];
    double center = 0;
    for (long k = 0; k < channel.bits() / 2 && center == 0; ++k) {
        double t = k * 1000.0 + phase;
        long bit = channel.bit_at(t);
        if (bit == 128 || bit == 129) {
            center = t;
            spec.first = static_cast<int>(bit);
        }
    }
    spec.last = spec.first + 127;
    Bathtub result;
    for (double offset = -ui; offset <= ui; offset += step_ps) result.offset_ps.push_back(offset);
    std::vector<double> offsets;
    for (double offset : result.offset_ps) offsets.push_back(offset * 1e-12);
    double threshold = (params.threshold_mv[codes.trim[slicer]] + offset_mv[slicer]) * 1e-3;
    result.error_rate = bathtub(time, value, bits, spec, center * 1e-12, offsets, threshold, params.noise_mv_rms * 1e-3);
    return result;
}

}  // namespace lastrack
