// =============================================================================
// logic.hpp    Verilated lrx_top behind a plain interface
// =============================================================================
#pragma once

#include "core.hpp"

#include <cstdint>
#include <functional>
#include <memory>

namespace lrx {

// STATUS[3:0] of the sequencer
enum class State { cold_wait = 0, bias_wait = 1, cal = 2, adapt = 3, data = 4, idle = 5, readapt = 6, cal_fail = 7 };

const char* state_name(int state);

// register addresses
namespace reg {
constexpr int ctrl = 0x00;
constexpr int pol = 0x07;
constexpr int step = 0x08;
constexpr int t_cold = 0x09;
constexpr int t_bias = 0x0A;
constexpr int t_adapt = 0x0B;
constexpr int t_wake = 0x0C;
constexpr int t_cal = 0x0D;
constexpr int status = 0x10;
constexpr int errcnt = 0x11;
}  // namespace reg

struct LogicPins {
    bool wck = false;
    bool pd = true;
    bool cal = false;
    bool data_valid = false;
    bool prbs_lock = false;
    bool cal_fail = false;
    Codes codes;
    std::uint16_t word = 0;
    std::uint16_t rdata = 0;
};

// Runs words until one rising edge of wck, at most four, so that a register
// port held by the caller is taken; false if wck never rose.
bool run_to_wck_rise(const LogicPins& pins, const std::function<void()>& run_word);

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool high);
    void set_sleep(bool high);
    void set_register_port(bool write, int address, int data);

    // one ck4 period with q and e launched: rise, then fall
    void clock(const Word& word);

    LogicPins pins() const;

    // reg_rdata is registered on wck, so it shows the address presented at
    // the last rising edge, and 0 while the port is held in reset
    int taken_address() const { return taken_; }
    int status() const { return status_; }

private:
    struct Model;
    std::unique_ptr<Model> model_;
    int taken_ = -1;
    int status_ = 0;
};

}  // namespace lrx
