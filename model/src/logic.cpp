// =============================================================================
// logic.cpp    Verilated lrx_top behind a plain interface
// =============================================================================
#include "logic.hpp"

#include "Vlrx_top.h"
#include "verilated.h"

namespace lrx {

namespace {

int twos_complement(unsigned code)
{
    return code >= 32 ? static_cast<int>(code) - 64 : static_cast<int>(code);
}

}  // namespace

const char* state_name(int state)
{
    static const char* names[] = {"COLD_WAIT", "BIAS_WAIT", "CAL", "ADAPT", "DATA", "IDLE", "READAPT", "CAL_FAIL"};
    return state >= 0 && state < 8 ? names[state] : "UNKNOWN";
}

bool run_to_wck_rise(const LogicPins& pins, const std::function<void()>& run_word)
{
    for (int period = 0; period < 4; ++period) {
        const bool before = pins.wck;
        run_word();
        if (!before && pins.wck)
            return true;
    }
    return false;
}

struct Logic::Model {
    VerilatedContext context;
    Vlrx_top top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>())
{
    auto& top = model_->top;
    top.ck4 = 0;
    top.rst = 0;
    top.sleep = 0;
    top.q = 0;
    top.e = 0;
    top.reg_we = 0;
    top.reg_addr = reg::status;
    top.reg_wdata = 0;
    top.eval();
}

Logic::~Logic()
{
    model_->top.final();
}

void Logic::set_reset(bool high)
{
    model_->top.rst = high;
    model_->top.eval();
    if (high) {
        taken_ = -1;
        status_ = 0;
    }
}

void Logic::set_sleep(bool high)
{
    model_->top.sleep = high;
    model_->top.eval();
}

void Logic::set_register_port(bool write, int address, int data)
{
    auto& top = model_->top;
    top.reg_we = write;
    top.reg_addr = static_cast<std::uint8_t>(address & 0x1f);
    top.reg_wdata = static_cast<std::uint16_t>(data & 0xffff);
    top.eval();
}

void Logic::clock(const Word& word)
{
    auto& top = model_->top;
    top.q = word.q;
    top.e = word.e;
    const bool before = top.wck;
    top.ck4 = 1;
    top.eval();
    if (!before && top.wck) {
        taken_ = top.reg_addr;
        if (taken_ == reg::status)
            status_ = top.reg_rdata;
    }
    top.ck4 = 0;
    top.eval();
}

LogicPins Logic::pins() const
{
    const auto& top = model_->top;
    LogicPins pins;
    pins.wck = top.wck;
    pins.pd = top.pd;
    pins.cal = top.cal;
    pins.data_valid = top.data_valid;
    pins.prbs_lock = top.prbs_lock;
    pins.cal_fail = top.cal_fail;
    pins.codes.ctle = top.ctle;
    pins.codes.h1 = twos_complement(top.h1);
    pins.codes.h2 = twos_complement(top.h2);
    pins.codes.dlev = top.dlev;
    pins.codes.trim = {twos_complement(top.trim_de), twos_complement(top.trim_do), twos_complement(top.trim_ee),
                       twos_complement(top.trim_eo)};
    pins.word = top.word;
    pins.rdata = top.reg_rdata;
    return pins;
}

}  // namespace lrx
