// Logic bench helpers
#pragma once

#include <cstdint>
#include <cstdio>
#include <deque>
#include <string>

#include "link.hpp"

namespace logic_bench {

// Register map of rtl/lastrack_pkg.sv
enum Register {
    CONTROL = 0x00,
    STATUS = 0x01,
    PI_CODE = 0x02,
    TRIM_DE = 0x03,
    TRIM_DO = 0x04,
    TRIM_EE = 0x05,
    TRIM_EO = 0x06,
    LEVEL = 0x07,
    LOOP_GAINS = 0x08,
    ERROR_COUNT = 0x09,
    TIMEOUT_CAL = 0x0A,
    TIMEOUT_ACQUIRE = 0x0B,
    TIMEOUT_ALIGN = 0x0C,
    WAKE = 0x0D,
    WAKE_COUNT = 0x0E,
    BURST_COUNT = 0x0F,
    CAL_STATUS = 0x10,
    IDLE_STATUS = 0x11,
    DATA_OFFSET = 0x12,
    TIMEOUT_CENTRE = 0x13,
    CENTRE = 0x14,
    CENTRE_ODD = 0x15,
};

enum ControlBit {
    LOOP_ENABLE = 1 << 2,
    LEVEL_ENABLE = 1 << 3,
    PI_OVERRIDE = 1 << 4,
    LEVEL_OVERRIDE = 1 << 5,
    TRIM_OVERRIDE = 1 << 6,
    RUN = 1 << 7,
    BURST_ENABLE = 1 << 8,
    OFFSET_OVERRIDE = 1 << 9,
};

enum Mode { USER = 0, PRBS7 = 1, PRBS31 = 2 };
enum State { RESET = 0, BIAS = 1, OFFSET_CAL = 2, ACQUIRE = 3, CENTRE_SCAN = 4, ALIGN = 5, READY = 6, FAULT = 7 };

inline int state_of(uint16_t status) { return status & 7; }
inline bool idle_of(uint16_t status) { return (status >> 3) & 1; }
inline int fault_phase_of(uint16_t status) { return (status >> 4) & 7; }
inline int fault_slicer_of(uint16_t status) { return (status >> 7) & 3; }
inline bool level_full_of(uint16_t status) { return (status >> 9) & 1; }
inline bool slip_of(uint16_t status) { return (status >> 10) & 1; }
inline bool fifo_error_of(uint16_t status) { return (status >> 11) & 1; }
inline int boundary_of(uint16_t status) { return (status >> 12) & 15; }

// Pass and fail lines of one case
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) { std::printf("case %s\n", name_.c_str()); }
    bool check(bool condition, const std::string& what) {
        std::printf("  %s %s\n", condition ? "ok  " : "FAIL", what.c_str());
        if (!condition) ++failed_;
        std::fflush(stdout);
        return condition;
    }
    void note(const std::string& text) { std::printf("  %s\n", text.c_str()); }
    bool passed() const { return failed_ == 0; }
    const std::string& name() const { return name_; }

private:
    std::string name_;
    int failed_ = 0;
};

// User traffic: sends a pseudo-random word whenever tx_ready is high and checks what arrives
class Traffic {
public:
    long good = 0, bad = 0, extra = 0, taken = 0;
    bool sending = true;
    std::deque<uint16_t> in_flight;
    uint16_t last_taken = 0;
    uint16_t constant = 0;
    bool use_constant = false;

    void step(lastrack::Link& link, long words = 1) {
        for (long i = 0; i < words; ++i) {
            bool taking = link.tx_ready();
            uint16_t word = use_constant ? constant : next_;
            link.set_tx_word(word);
            link.step(1);
            if (taking) {
                in_flight.push_back(word);
                last_taken = word;
                ++taken;
                next_ = static_cast<uint16_t>(next_ * 25173u + 13849u);
            }
            if (link.rx_valid()) {
                if (in_flight.empty()) {
                    ++extra;
                } else {
                    if (in_flight.front() == link.rx_word()) ++good;
                    else ++bad;
                    in_flight.pop_front();
                }
            }
        }
    }

    std::string summary() const {
        return "taken " + std::to_string(taken) + ", received " + std::to_string(good) + " right, " +
               std::to_string(bad) + " wrong, " + std::to_string(extra) + " unexpected, " +
               std::to_string(in_flight.size()) + " in flight";
    }

private:
    uint16_t next_ = 0x2B67;
};

// Step until the sequencer reaches READY or FAULT; returns the word clocks taken or -1
inline long run_until_settled(lastrack::Link& link, long limit) {
    long start = link.words();
    while (link.words() - start < limit) {
        int state = state_of(link.read_register(STATUS));
        if (state == READY || state == FAULT) return link.words() - start;
        link.step(1);
    }
    return -1;
}

}  // namespace logic_bench
