// =============================================================================
// receiver.hpp    model core and logic fed from an outside waveform
// =============================================================================
#pragma once

#include "core.hpp"
#include "link.hpp"
#include "logic.hpp"
#include "params.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <fstream>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace lrx::ami {

struct ReceiverOptions {
    double phase_ps = 0.0;  // sampling instant of bit n after n ui
    int seed = 1;           // noise and jitter
    bool noise = true;
    bool jitter = true;
};

struct Step {
    Word word;
    std::int64_t first_bit = 0;
    bool compared = false;  // decided with data_valid high, as the model bench counts errors
};

// The model core and the Verilated logic closed word by word, as lrx::Link
// closes them, with the pad samples supplied from outside. Time counts from
// power-up, pad sample i lies at i fe_dt.
class Receiver {
public:
    Receiver(const Params& params, const ReceiverOptions& options);

    // A block carries on from the last one or starts a new stretch further on.
    void supply(std::int64_t first, const double* samples, std::size_t count);
    std::int64_t supplied_end() const { return core_.fed_end(); }
    std::int64_t first_needed() const { return core_.first_needed(); }
    std::int64_t last_needed() const { return core_.last_needed(); }

    Step step_word();

    // bench pins and the model bench's cold start
    void set_reset(bool high);
    void set_sleep(bool high);
    void begin_cold_start(const BenchTiming& timing);
    bool cold_start_done() const { return stage_ == Stage::running; }
    double release_us() const { return release_us_; }
    // run_word steps one word with the pads supplied
    int read_register(int address, const std::function<void()>& run_word);

    const LogicPins& pins() const { return pins_; }
    // STATUS as the read port last gave it, one word clock behind the sequencer
    int state() const { return logic_.status() & 0xf; }
    std::int64_t words() const { return word_; }
    double word_us() const { return 8.0 * params_.ui_ps * 1e-6; }
    double now_us() const { return static_cast<double>(word_) * word_us(); }
    double bit_time_ps(std::int64_t n) const { return core_.bit_time_ps(n); }
    std::int64_t next_bit() const { return core_.next_bit(); }
    std::int64_t core_bits() const { return core_bits_; }

    // From here on every block supplied also feeds the output, every word
    // is recorded for it and its decided bits are kept.
    void start_output();
    bool output_ready(double t_ps) const;
    // the data slicer's input less its switching point, noise-free, mV;
    // times must rise from call to call
    double output_mv(double t_ps);
    std::vector<std::int64_t> take_decided_bits();

    void open_trace(const std::string& path, double origin_us);
    void flush_trace();

private:
    enum class Stage { idle, reset, settle, writing, reading, running };

    struct WordRecord {
        std::int64_t word;
        bool pd;
        bool cal;
        std::array<int, 2> trim;  // data slicers, even and odd
        double pd_fall_ps;
    };

    void refresh();
    void trace();
    void before_word();
    void after_word();
    void record(const Controls& controls, const Word& word, std::int64_t first_bit);
    double tap_weight(int tap, int code) const;

    Params params_;
    ReceiverOptions options_;
    Core core_;
    Core probe_;  // front end of the output wave, never stepped with pd low
    Logic logic_;

    LogicPins pins_;
    bool reset_ = false;
    bool sleep_ = false;
    std::int64_t word_ = 0;
    std::int64_t core_bits_ = 0;

    // front end settling as the core sees it
    bool powered_down_ = true;
    double pd_fall_ps_ = 0.0;

    Stage stage_ = Stage::idle;
    std::int64_t stage_word_ = 0;
    int port_words_ = 0;
    bool wck_before_ = false;
    double release_us_ = -1.0;

    bool output_ = false;
    std::deque<WordRecord> records_;
    std::array<Tap, 2> tap1_;
    std::array<Tap, 2> tap2_;
    std::vector<std::int64_t> decided_;

    std::unique_ptr<std::ofstream> trace_;
    std::string traced_;
    double trace_origin_us_ = 0.0;
};

}  // namespace lrx::ami
