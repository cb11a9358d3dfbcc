// ============================================================================
// bringup.cpp  Bring-up sequence of the link on either back end
// ============================================================================

#include <cerrno>
#include <cstddef>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <sys/resource.h>
#include <time.h>
#include <vector>

#include "bus.h"
#include "lane_model.h"
#include "lane_regs.h"

namespace {

// ============================================================================
// Register map
// ============================================================================

constexpr unsigned LANE_STRIDE = sizeof(lane_regs__stride100_t);
constexpr int LANES = sizeof(link_regs_t) / sizeof(lane_regs__stride100_t);

struct Register {
    const char* name;
    unsigned offset;
    uint16_t mask;
};

#define REGISTER(name, mask) {#name, offsetof(lane_regs__stride100_t, name), mask}

const Register REGISTERS[] = {
    REGISTER(ctrl,      LANE_REGS__CTRL__START_bm | LANE_REGS__CTRL__LEADER_bm
                        | LANE_REGS__CTRL__QUIET_bm | LANE_REGS__CTRL__PRBS_bm
                        | LANE_REGS__CTRL__RECENTRE_bm),
    REGISTER(status,    LANE_REGS__STATUS__STATE_bm | LANE_REGS__STATUS__FAIL_bm
                        | LANE_REGS__STATUS__OVERFLOW_bm | LANE_REGS__STATUS__UNDERFLOW_bm),
    REGISTER(seg,       LANE_REGS__SEG__SEG_bm),
    REGISTER(rep,       LANE_REGS__REP__REP_bm),
    REGISTER(pk,        LANE_REGS__PK__PK_bm),
    REGISTER(dly,       LANE_REGS__DLY__DLY_bm),
    REGISTER(vos_even,  LANE_REGS__VOS_EVEN__MAGNITUDE_bm | LANE_REGS__VOS_EVEN__SIGN_bm),
    REGISTER(vos_odd,   LANE_REGS__VOS_ODD__MAGNITUDE_bm | LANE_REGS__VOS_ODD__SIGN_bm),
    REGISTER(errors,    LANE_REGS__ERRORS__COUNT_bm),
    REGISTER(lag,       LANE_REGS__LAG__LAG_bm),
    REGISTER(scale,     LANE_REGS__SCALE__TIMEOUT_bm | LANE_REGS__SCALE__WINDOW_bm),
    REGISTER(guard,     LANE_REGS__GUARD__STEPS_bm),
    REGISTER(interval,  LANE_REGS__INTERVAL__INTERVAL_bm),
    REGISTER(recentres, LANE_REGS__RECENTRES__COUNT_bm),
};

// Codes that training writes and the bus can override
const char* const CODES[] = {"rep", "pk", "dly", "vos_even", "vos_odd"};

const Register& find_register(const std::string& name)
{
    for (const Register& known : REGISTERS)
        if (name == known.name)
            return known;
    throw BringupError("unknown register name \"" + name + "\"");
}

unsigned address_of(int lane, const std::string& name)
{
    if (lane < 0 || lane >= LANES)
        throw BringupError("lane " + std::to_string(lane) + " is out of range 0 to "
                           + std::to_string(LANES - 1));
    return static_cast<unsigned>(lane) * LANE_STRIDE + find_register(name).offset;
}

// ============================================================================
// Status
// ============================================================================

constexpr unsigned STATE_MISSION = 11;
constexpr unsigned PRBS_LEAD_WORDS = 64;
constexpr unsigned STATE_FAILED = 15;

// Causes of rtl/train_seq.sv, checked against it by tests/test_bringup.py
const std::map<unsigned, const char*> CAUSES = {
    {1, "time-out"}, {2, "range"}, {3, "guard"}, {4, "check"}, {5, "role"}, {6, "far"},
    {7, "weak"}, {8, "strong"}, {9, "overflow"}, {10, "underflow"},
};

unsigned state_of(uint16_t status)
{
    return (status & LANE_REGS__STATUS__STATE_bm) >> LANE_REGS__STATUS__STATE_bp;
}

unsigned fail_of(uint16_t status)
{
    return (status & LANE_REGS__STATUS__FAIL_bm) >> LANE_REGS__STATUS__FAIL_bp;
}

std::string failure_name(unsigned fail)
{
    auto cause = CAUSES.find(fail & 0xF);
    std::string name = cause == CAUSES.end() ? "unknown cause " + std::to_string(fail & 0xF)
                                             : cause->second;
    return "step " + std::to_string(fail >> 4) + " " + name;
}

int signed_vos(uint16_t code)
{
    int magnitude = (code & LANE_REGS__VOS_EVEN__MAGNITUDE_bm) >> LANE_REGS__VOS_EVEN__MAGNITUDE_bp;
    return (code & LANE_REGS__VOS_EVEN__SIGN_bm) ? -magnitude : magnitude;
}

// ============================================================================
// Options
// ============================================================================

struct Options {
    std::vector<std::string> backends;
    std::string view_command = "python3 -m fesduplex.regview";
    std::string server_command = "python3 -m fesduplex.laneserve";
    std::string check_command = "python3 -m fesduplex.laneserve --no-noise";
    std::vector<int> lanes;
    unsigned polls = 400;
    unsigned poll_words = 256;
    unsigned prbs_words = 256;
    unsigned timeout_scale = 4;
    unsigned window_scale = 4;
    int reply_ms = 60000;
    std::string force_name = "dly";
    std::string force_value = "+1";
    unsigned check_steps = 0;
};

unsigned long number(const std::string& text, const std::string& what, unsigned long high)
{
    char* end = nullptr;
    errno = 0;
    unsigned long value = std::strtoul(text.c_str(), &end, 0);
    if (text.empty() || *end != '\0' || errno != 0 || text[0] == '-' || value > high)
        throw BringupError(what + " \"" + text + "\" is not a number from 0 to "
                           + std::to_string(high));
    return value;
}

std::vector<int> lane_list(const std::string& text)
{
    std::vector<int> lanes;
    size_t start = 0;
    while (start <= text.size()) {
        size_t comma = text.find(',', start);
        std::string item = text.substr(start, comma == std::string::npos ? std::string::npos
                                                                         : comma - start);
        size_t dash = item.find('-');
        unsigned long first = number(item.substr(0, dash), "lane", 1UL << 20);
        unsigned long last = dash == std::string::npos ? first
                                                       : number(item.substr(dash + 1), "lane", 1UL << 20);
        for (unsigned long lane = first; lane <= last; ++lane) {
            if (lane >= static_cast<unsigned long>(LANES))
                throw BringupError("lane " + std::to_string(lane) + " is out of range 0 to "
                                   + std::to_string(LANES - 1));
            lanes.push_back(static_cast<int>(lane));
        }
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    if (lanes.empty())
        throw BringupError("no lanes in \"" + text + "\"");
    return lanes;
}

const char* USAGE =
    "usage: bringup [--backend model|rtl]... [--lanes 0-15] [--view CMD] [--server CMD]\n"
    "               [--polls N] [--poll-words N] [--prbs-words N] [--timeout N] [--window N]\n"
    "               [--reply-ms N] [--force NAME=VALUE|NAME=+N|NAME=-N]\n"
    "               [--check-lane STEPS] [--check-server CMD]\n";

Options parse(int argc, char** argv)
{
    Options options;
    std::string lanes = "0-15";
    for (int index = 1; index < argc; ++index) {
        std::string option = argv[index];
        if (option == "--help") {
            std::fputs(USAGE, stdout);
            std::exit(0);
        }
        if (index + 1 >= argc)
            throw BringupError("option " + option + " needs a value");
        std::string value = argv[++index];
        if (option == "--backend") {
            if (value != "model" && value != "rtl")
                throw BringupError("unknown back end \"" + value + "\" (model or rtl)");
            options.backends.push_back(value);
        } else if (option == "--lanes") {
            lanes = value;
        } else if (option == "--view") {
            options.view_command = value;
        } else if (option == "--server") {
            options.server_command = value;
        } else if (option == "--polls") {
            options.polls = number(value, "polls", 1000000);
        } else if (option == "--poll-words") {
            options.poll_words = number(value, "poll words", 1000000);
        } else if (option == "--prbs-words") {
            options.prbs_words = number(value, "PRBS words", 1000000);
        } else if (option == "--timeout") {
            options.timeout_scale = number(value, "time-out scale", 15);
        } else if (option == "--window") {
            options.window_scale = number(value, "window scale", 15);
        } else if (option == "--reply-ms") {
            options.reply_ms = static_cast<int>(number(value, "reply time-out", 3600000));
        } else if (option == "--check-server") {
            options.check_command = value;
        } else if (option == "--check-lane") {
            options.check_steps = number(value, "check steps", 1000000);
        } else if (option == "--force") {
            size_t equals = value.find('=');
            if (equals == std::string::npos)
                throw BringupError("--force takes NAME=VALUE, got \"" + value + "\"");
            options.force_name = value.substr(0, equals);
            options.force_value = value.substr(equals + 1);
        } else {
            throw BringupError("unknown option " + option);
        }
    }
    if (options.backends.empty() && options.check_steps == 0)
        options.backends = {"model", "rtl"};
    if (options.polls == 0 || options.poll_words == 0 || options.prbs_words == 0)
        throw BringupError("polls, poll words and PRBS words must be 1 or more");
    options.lanes = lane_list(lanes);
    bool code = false;
    for (const char* name : CODES)
        code |= options.force_name == name;
    find_register(options.force_name);
    if (!code)
        throw BringupError("register \"" + options.force_name + "\" holds no trained code");
    return options;
}

// ============================================================================
// Sequence
// ============================================================================

struct LaneResult {
    unsigned state = 0;
    unsigned fail = 0;
    unsigned polls = 0;
    std::map<std::string, uint16_t> codes;
    uint16_t lag = 0;
    uint16_t errors = 0;
    uint16_t forced = 0;
    uint16_t held = 0;
    std::vector<std::string> failures;
};

uint16_t forced_value(const Options& options, uint16_t trained)
{
    const Register& target = find_register(options.force_name);
    const std::string& text = options.force_value;
    long value;
    if (!text.empty() && (text[0] == '+' || text[0] == '-')) {
        long step = static_cast<long>(number(text.substr(1), "force step", 0xFFFF));
        value = trained + (text[0] == '-' ? -step : step);
    } else {
        value = static_cast<long>(number(text, "forced value", 0xFFFF));
    }
    if (value < 0 || (value & ~static_cast<long>(target.mask)) != 0)
        throw BringupError("forced " + options.force_name + " of " + std::to_string(value)
                           + " does not fit the register's fields");
    return static_cast<uint16_t>(value);
}

int run_sequence(Bus& bus, const Options& options, std::vector<LaneResult>& results)
{
    const uint16_t leader = LANE_REGS__CTRL__LEADER_bm;

    // Reset and set-up of both ends
    bus.reset();
    const uint16_t scale = static_cast<uint16_t>(options.window_scale << LANE_REGS__SCALE__WINDOW_bp
                                                 | options.timeout_scale << LANE_REGS__SCALE__TIMEOUT_bp);
    for (int lane : options.lanes) {
        bus.write(address_of(lane, "scale"), scale);
        bus.write(address_of(lane, "ctrl"), leader);
        bus.write_far(address_of(lane, "scale"), scale);
        bus.write_far(address_of(lane, "ctrl"), 0);
    }

    // Starts, ours as leader
    for (int lane : options.lanes) {
        bus.write(address_of(lane, "ctrl"), leader | LANE_REGS__CTRL__START_bm);
        bus.write_far(address_of(lane, "ctrl"), LANE_REGS__CTRL__START_bm);
    }

    // Poll until every lane is in mission mode or has failed
    std::set<int> waiting(options.lanes.begin(), options.lanes.end());
    for (unsigned poll = 1; poll <= options.polls && !waiting.empty(); ++poll) {
        bus.wait(options.poll_words);
        for (auto lane = waiting.begin(); lane != waiting.end();) {
            uint16_t status = bus.read(address_of(*lane, "status"));
            LaneResult& result = results[*lane];
            result.state = state_of(status);
            result.fail = fail_of(status);
            result.polls = poll;
            if (result.state == STATE_MISSION || result.state == STATE_FAILED)
                lane = waiting.erase(lane);
            else
                ++lane;
        }
    }
    for (int lane : waiting)
        results[lane].failures.push_back("no result after " + std::to_string(options.polls)
                                         + " polls, state " + std::to_string(results[lane].state));

    // Trained codes
    for (int lane : options.lanes) {
        LaneResult& result = results[lane];
        for (const char* name : CODES)
            result.codes[name] = bus.read(address_of(lane, name));
        result.lag = bus.read(address_of(lane, "lag"));
        if (result.state == STATE_FAILED)
            result.failures.push_back("failed at " + failure_name(result.fail));
    }

    // Error count in PRBS7. The count runs from our own prbs write, so the
    // far end switches first and its PRBS7 is through the lane before it.
    for (int lane : options.lanes)
        if (results[lane].state == STATE_MISSION)
            bus.write_far(address_of(lane, "ctrl"), LANE_REGS__CTRL__PRBS_bm);
    bus.wait(PRBS_LEAD_WORDS);
    for (int lane : options.lanes)
        if (results[lane].state == STATE_MISSION)
            bus.write(address_of(lane, "ctrl"), leader | LANE_REGS__CTRL__PRBS_bm);
    bus.wait(options.prbs_words);
    for (int lane : options.lanes) {
        LaneResult& result = results[lane];
        if (result.state != STATE_MISSION)
            continue;
        result.errors = bus.read(address_of(lane, "errors"));
        if (result.errors != 0)
            result.failures.push_back(std::to_string(result.errors) + " PRBS7 errors in "
                                      + std::to_string(options.prbs_words) + " words");
    }

    // Sticky FIFO bits since reset, cleared once read
    const uint16_t fifo_bits = LANE_REGS__STATUS__OVERFLOW_bm | LANE_REGS__STATUS__UNDERFLOW_bm;
    for (int lane : options.lanes) {
        uint16_t status = bus.read(address_of(lane, "status"));
        if (status & LANE_REGS__STATUS__OVERFLOW_bm)
            results[lane].failures.push_back("the receive FIFO overflowed");
        if (status & LANE_REGS__STATUS__UNDERFLOW_bm)
            results[lane].failures.push_back("the receive FIFO ran dry");
        if (status & fifo_bits)
            bus.write(address_of(lane, "status"), status & fifo_bits);
    }

    // Forced code
    for (int lane : options.lanes) {
        LaneResult& result = results[lane];
        result.forced = forced_value(options, result.codes[options.force_name]);
        bus.write(address_of(lane, options.force_name), result.forced);
    }
    bus.wait(options.poll_words);
    for (int lane : options.lanes) {
        LaneResult& result = results[lane];
        result.held = bus.read(address_of(lane, options.force_name));
        if (result.held != result.forced)
            result.failures.push_back(options.force_name + " forced to " + std::to_string(result.forced)
                                      + " reads " + std::to_string(result.held));
    }

    int failures = 0;
    for (int lane : options.lanes)
        failures += static_cast<int>(results[lane].failures.size());
    return failures;
}

// ============================================================================
// Report
// ============================================================================

std::string state_name(const LaneResult& result)
{
    if (result.state == STATE_MISSION)
        return "mission";
    if (result.state == STATE_FAILED)
        return failure_name(result.fail);
    return "step " + std::to_string(result.state);
}

void report(const std::string& backend, const Options& options,
            const std::vector<LaneResult>& results)
{
    std::printf("%-7s %4s %-16s %5s %4s %4s %4s %8s %7s %4s %6s %-7s\n", "backend", "lane",
                "state", "polls", "rep", "pk", "dly", "vos_even", "vos_odd", "lag", "errors",
                "forced");
    for (int lane : options.lanes) {
        const LaneResult& result = results[lane];
        auto code = [&](const char* name) { return result.codes.at(name); };
        std::printf("%-7s %4d %-16s %5u %4u %4u %4u %8d %7d %4u %6u %u/%u\n", backend.c_str(), lane,
                    state_name(result).c_str(), result.polls, code("rep"), code("pk"), code("dly"),
                    signed_vos(code("vos_even")), signed_vos(code("vos_odd")), result.lag,
                    result.errors, result.forced, result.held);
    }
    for (int lane : options.lanes)
        for (const std::string& failure : results[lane].failures)
            std::printf("FAIL %s lane %d: %s\n", backend.c_str(), lane, failure.c_str());
}

// ============================================================================
// Lane model against the lane views
// ============================================================================
// Random slices go to the C++ lane model and to the server's own LaneView
// steps. With the server's noise and neighbours off both must give the same
// decisions.

unsigned check_lane(const Options& options)
{
    Child server("lane server", options.check_command, options.reply_ms);
    LaneModel lane(server, LANES);
    std::mt19937_64 random(7);
    unsigned mismatches = 0;
    std::vector<unsigned> codes(5 * LANES);
    for (unsigned step = 0; step < options.check_steps; ++step) {
        if (step % 64 == 0)
            for (unsigned& code : codes)
                code = static_cast<unsigned>(random());
        std::vector<uint64_t> slices;
        std::string request = "S";
        for (int index = 0; index < 2 * LANES; ++index) {
            const unsigned* code = &codes[5 * (index / 2)];
            bool quiet = random() % 16 == 0;
            uint64_t slice = Slice::pack(static_cast<unsigned>(random() & 0xFF), quiet,
                                         quiet || random() % 8 == 0, 0xFF, code[0] % 64, code[1] % 16,
                                         24 + code[2] % 48, code[3] & 0x7F, code[4] & 0x7F);
            slices.push_back(slice);
            char text[24];
            std::snprintf(text, sizeof text, " %llx", static_cast<unsigned long long>(slice));
            request += text;
        }
        std::vector<uint16_t> pairs = lane.step(slices);
        std::string reply = server.ask(request);
        if (reply.size() != 1 + 5 * LANES || reply.compare(0, 2, "X ") != 0)
            throw BringupError("lane server gave a malformed reply \"" + reply.substr(0, 60) + "\"");
        for (int index = 0; index < LANES; ++index) {
            unsigned long expected = std::strtoul(reply.substr(2 + 5 * index, 4).c_str(), nullptr, 16);
            mismatches += static_cast<unsigned>(__builtin_popcountl(expected ^ pairs[index]));
        }
    }
    server.stop();
    std::printf("lane_steps = %u\n", options.check_steps);
    std::printf("lane_matrices = %zu\n", lane.matrices());
    std::printf("lane_mismatches = %u\n", mismatches);
    if (mismatches)
        std::printf("FAIL lane model: %u decisions differ from the lane views\n", mismatches);
    std::fflush(stdout);
    return mismatches;
}

double cpu_seconds(int who)
{
    rusage usage;
    getrusage(who, &usage);
    return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec / 1e6
         + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec / 1e6;
}

double wall_seconds()
{
    timespec now;
    clock_gettime(CLOCK_MONOTONIC, &now);
    return now.tv_sec + now.tv_nsec / 1e9;
}

}

// ============================================================================
// Main
// ============================================================================

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const BringupError& error) {
        std::fprintf(stderr, "bringup: %s\n%s", error.what(), USAGE);
        return 2;
    }

    int total = 0;
    if (options.check_steps) {
        try {
            total += check_lane(options) ? 1 : 0;
        } catch (const BringupError& error) {
            std::fprintf(stderr, "bringup: lane check: %s\n", error.what());
            return 3;
        }
    }

    for (const std::string& backend : options.backends) {
        double cpu = cpu_seconds(RUSAGE_SELF) + cpu_seconds(RUSAGE_CHILDREN);
        double wall = wall_seconds();
        std::vector<LaneResult> results(LANES);
        int failures = 0;
        try {
            std::unique_ptr<Bus> bus = backend == "model"
                ? model_bus(options.view_command, options.reply_ms)
                : rtl_bus(options.server_command, options.reply_ms);
            failures = run_sequence(*bus, options, results);
            bus->close();
        } catch (const BringupError& error) {
            std::fprintf(stderr, "bringup: %s back end: %s\n", backend.c_str(), error.what());
            return 3;
        }
        report(backend, options, results);
        std::printf("%s_failures = %d\n", backend.c_str(), failures);
        std::printf("%s_cpu_s = %.1f\n", backend.c_str(),
                    cpu_seconds(RUSAGE_SELF) + cpu_seconds(RUSAGE_CHILDREN) - cpu);
        std::printf("%s_wall_s = %.1f\n", backend.c_str(), wall_seconds() - wall);
        std::fflush(stdout);
        total += failures;
    }
    std::printf("failures = %d\n", total);
    return 0;
}
