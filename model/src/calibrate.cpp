// =============================================================================
// calibrate.cpp    slicer trim search of the logic alone
// =============================================================================
#include "calibrate.hpp"

#include "core.hpp"
#include "logic.hpp"
#include "params.hpp"
#include "text.hpp"

#include <fstream>

namespace lrx {

namespace {

constexpr int status_fail_shift = 4;
constexpr int status_timeout_bit = 8;
constexpr int pol_trim = 8;  // POL bit 3

int state_of(const Logic& logic)
{
    return logic.status() & 0xf;
}

bool ends(int state)
{
    return state == static_cast<int>(State::adapt) || state == static_cast<int>(State::cal_fail);
}

// One word clock period, which takes two ck4 periods
void run_word_clock(Logic& logic, const std::array<double, 4>& input_mv, const std::array<double, 64>& trim_mv,
                    double noise_mv, Gaussian& noise)
{
    for (int half = 0; half < 2; ++half) {
        const auto codes = logic.pins().codes.trim;
        Word word;
        for (int b = 0; b < 8; ++b) {
            const int phase = b & 1;
            const std::size_t data = static_cast<std::size_t>(phase ? data_odd : data_even);
            const std::size_t error = static_cast<std::size_t>(phase ? error_odd : error_even);
            auto decide = [&](std::size_t s) {
                const double trim = trim_mv[static_cast<std::size_t>(codes[s] - trim_lowest)];
                const double spread = noise_mv > 0.0 ? noise_mv * noise.next() : 0.0;
                return input_mv[s] - trim + spread > 0.0;
            };
            word.q |= static_cast<std::uint8_t>((decide(data) ? 1u : 0u) << b);
            word.e |= static_cast<std::uint8_t>((decide(error) ? 1u : 0u) << b);
        }
        logic.clock(word);
    }
}

}  // namespace

std::array<double, 64> read_trim_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot read trim table " + path);
    std::string line;
    int number = 0;
    bool found = false;
    std::array<double, 64> table{};
    while (std::getline(file, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        const auto tokens = split_blanks(line);
        if (tokens.empty() || tokens.front() != "trim_mv")
            continue;
        const std::string where = path + ":" + std::to_string(number);
        if (found)
            throw ModelError(where + ": trim_mv appears a second time");
        if (tokens.size() != 65)
            throw ModelError(where + ": trim_mv has " + std::to_string(tokens.size() - 1) + " values, expected 64");
        for (std::size_t i = 0; i < 64; ++i)
            if (!parse_number(tokens[i + 1], table[i]))
                throw ModelError(where + ": trim_mv value '" + tokens[i + 1] + "' is not a finite number");
        found = true;
    }
    if (!found)
        throw ModelError(path + ": no trim_mv line");

    bool up = true, down = true;
    for (std::size_t i = 1; i < 64; ++i) {
        up = up && table[i] > table[i - 1];
        down = down && table[i] < table[i - 1];
    }
    if (!up && !down)
        throw ModelError(path + ": trim_mv neither increases nor decreases throughout");
    return table;
}

Calibration calibrate(const CalibrationSetup& setup)
{
    Logic logic;
    Gaussian noise(setup.seed);
    const bool falling = setup.trim_mv.front() > setup.trim_mv.back();
    auto word_clock = [&] { run_word_clock(logic, setup.cal_mv, setup.trim_mv, setup.noise_mv, noise); };

    // reset, then both synchronisers let go
    logic.set_reset(true);
    logic.clock(Word{});
    logic.set_reset(false);
    for (int i = 0; i < 16; ++i)
        word_clock();

    // A read holds its address over one word clock, since reg_rdata is
    // registered, and then gives the port back to STATUS.
    auto read = [&](int address) {
        logic.set_register_port(false, address, 0);
        word_clock();
        if (logic.taken_address() != address)
            throw ModelError("the read port did not take address " + std::to_string(address));
        const long value = logic.pins().rdata;
        logic.set_register_port(false, reg::status, 0);
        return value;
    };

    // POL holds the trim's sign; the taps and dlev take no part here
    logic.set_register_port(true, reg::pol, falling ? pol_trim : 0);
    word_clock();
    const long pol = read(reg::pol) & 0xf;
    if (pol != (falling ? pol_trim : 0))
        throw ModelError("POL reads back " + std::to_string(pol) + " after the write");

    // the sequencer's own timers, and as long again as a bound
    const long bound = 2 * (64 * read(reg::t_cold) + read(reg::t_bias) + 64 * read(reg::t_cal)) + 64;

    // STATUS is back on the port from the next word clock
    word_clock();
    long in_cal = 0;
    long elapsed = 0;
    while (!ends(state_of(logic))) {
        if (elapsed++ > bound)
            throw ModelError("calibration did not end within " + std::to_string(bound) + " word clocks of reset");
        if (state_of(logic) == static_cast<int>(State::cal))
            ++in_cal;
        word_clock();
    }

    // codes reach the pins one word clock after the search ends
    for (int i = 0; i < 2; ++i)
        word_clock();
    const int status = logic.status();
    if (status & (1 << status_timeout_bit))
        throw ModelError("calibration timed out after " + std::to_string(in_cal) + " word clocks in CAL");

    Calibration result;
    result.trim = logic.pins().codes.trim;
    for (std::size_t s = 0; s < 4; ++s)
        result.failed[s] = (status >> (status_fail_shift + static_cast<int>(s))) & 1;
    result.cal_fail = state_of(logic) == static_cast<int>(State::cal_fail);
    result.cal_word_clocks = in_cal;
    return result;
}

}  // namespace lrx
