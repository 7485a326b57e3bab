// Bring-up harness main

#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>

#include "Vbringup_tb.h"
#include "Vbringup_tb__Dpi.h"
#include "svdpi.h"
#include "verilated.h"

#include "mdll.h"

namespace {

// Limits in pclk cycles, and the 3 us lock limit in reference cycles
constexpr long long TRANSFER_CYCLES = 8;
constexpr long long READY_CYCLES = 100;
constexpr unsigned HOLD_CYCLES = 200;
constexpr unsigned LOCK_CYCLE_LIMIT = 750;

VerilatedContext *context;
Vbringup_tb *top;
std::string case_name;
int failures = 0;
unsigned long transfers = 0;

void note(const char *format, ...)
{
    va_list arguments;
    va_start(arguments, format);
    std::printf("bringup_tb: %s: ", case_name.c_str());
    std::vprintf(format, arguments);
    std::printf("\n");
    va_end(arguments);
    std::fflush(stdout);
}

void fail(const char *format, ...)
{
    va_list arguments;
    va_start(arguments, format);
    std::printf("bringup_tb: FAIL %s: ", case_name.c_str());
    std::vprintf(format, arguments);
    std::printf("\n");
    va_end(arguments);
    std::fflush(stdout);
    failures++;
}

[[noreturn]] void abandon(const char *what)
{
    std::printf("bringup_tb: %s: no result, %s at %.1f ns\n", case_name.c_str(), what, time_ns());
    std::fflush(stdout);
    std::exit(2);
}

// Run the simulation to its next time slot
void advance()
{
    if (context->gotFinish() || !top->eventsPending()) abandon("the simulation stopped");
    context->time(top->nextTimeSlot());
    top->eval();
}

// Bus for the driver, through the exported functions
int finish_transfer(uint16_t *data)
{
    const long long start = pclk_cycles();
    int value = 0, error = 0;
    while (!apb_finished(&value, &error)) {
        if (pclk_cycles() - start > TRANSFER_CYCLES) abandon("an APB transfer did not finish");
        advance();
    }
    if (data != nullptr) *data = static_cast<uint16_t>(value);
    return error;
}

int bus_read(void *, uint32_t address, uint16_t *data)
{
    transfers++;
    if (apb_start(0, static_cast<int>(address), 0) != 0) {
        fail("the harness refused a read at 0x%X", address);
        return 1;
    }
    return finish_transfer(data);
}

int bus_write(void *, uint32_t address, uint16_t data)
{
    transfers++;
    if (apb_start(1, static_cast<int>(address), data) != 0) {
        fail("the harness refused a write at 0x%X", address);
        return 1;
    }
    return finish_transfer(nullptr);
}

void bus_wait(void *, unsigned cycles)
{
    const long long end = pclk_cycles() + cycles;
    while (pclk_cycles() < end) advance();
}

void bus_log(void *, const char *message)
{
    std::printf("%s\n", message);
    std::fflush(stdout);
}

int plusarg(const char *name, int fallback)
{
    const std::string match = context->commandArgsPlusMatch(name);
    const std::string prefix = std::string("+") + name;
    if (match.empty() || match.size() <= prefix.size()) return fallback;
    return std::atoi(match.c_str() + prefix.size());
}

std::string plusarg_text(const char *name)
{
    const std::string match = context->commandArgsPlusMatch(name);
    const std::string prefix = std::string("+") + name;
    return match.size() > prefix.size() ? match.substr(prefix.size()) : std::string();
}

// Compare a driver result with the one expected
bool expect(const char *call, int result, int wanted)
{
    note("%s returned %s (%s)", call, mdll_result_name(result), mdll_result_text(result));
    if (result == wanted) return true;
    fail("%s returned %s, expected %s", call, mdll_result_name(result), mdll_result_name(wanted));
    return false;
}

void print_report(const mdll_report &report)
{
    std::printf("lock_cycles = %u\n", report.lock_cycles);
    std::printf("band = %u\n", report.band);
    std::printf("trim = %u\n", report.trim);
    std::printf("polls = %u\n", report.start_polls + report.band_polls + report.lock_polls);
    std::printf("recoveries = %u\n", report.recoveries);
}

// Bring up and check the lock against the pins
bool bring_up(mdll_device &device, int ratio, mdll_report &report)
{
    const double start_ns = time_ns();
    const int result = mdll_bringup(&device, ratio, &report);
    if (!expect("mdll_bringup", result, MDLL_OK)) return false;
    note("locked at N = %d in %u reference cycles, band %u, trim %u, %u + %u + %u polls, seen %.3f us after the call",
         ratio, report.lock_cycles, report.band, report.trim, report.start_polls, report.band_polls,
         report.lock_polls, (time_ns() - start_ns) * 1e-3);
    if (report.lock_cycles == 0 || report.lock_cycles > LOCK_CYCLE_LIMIT)
        fail("LOCK_CYCLES reads %u, expected 1 to %u", report.lock_cycles, LOCK_CYCLE_LIMIT);
    if (!pins_locked()) fail("the locked pin is low after the driver saw lock");
    if (pins_band() != static_cast<int>(report.band) || pins_trim() != static_cast<int>(report.trim))
        fail("CODES reads band %u, trim %u, the pins show band %d, trim %d", report.band, report.trim,
             pins_band(), pins_trim());
    if (!(report.events & MDLL_EVENT_LOCK)) fail("EVENTS did not show the lock (0x%X)", report.events);
    return true;
}

// Hold lock, and count the ring against the reference
void hold_lock(mdll_device &device, int ratio)
{
    mdll_status status;
    bus_wait(nullptr, HOLD_CYCLES);
    expect("mdll_check after the hold", mdll_check(&device, &status), MDLL_OK);
    const int edges = ring_window_edges();
    const int cycles = ring_window_cycles();
    note("%d ring edges in %d reference cycles, N = %.3f", edges, cycles, static_cast<double>(edges) / cycles);
    if (std::abs(edges - ratio * cycles) > 1)
        fail("%d ring edges in %d reference cycles, expected %d for N = %d", edges, cycles, ratio * cycles, ratio);
}

// Halted on a logic error: vctrl mid-window, injection off
void expect_halted(const mdll_report &report, unsigned error)
{
    note("stopped in state %u with error %u, band %u, trim %u", report.last.state, report.last.error,
         report.last.band, report.last.trim);
    if (report.last.state != MDLL_STATE_HALT || report.last.error != error)
        fail("STATUS shows state %u and error %u, expected %u and %u", report.last.state, report.last.error,
             static_cast<unsigned>(MDLL_STATE_HALT), error);
    if (pins_locked() || pins_hold() != 1 || pins_injection())
        fail("pins after the stop: locked %d, hold %d, injection %d", pins_locked(), pins_hold(),
             pins_injection());
}

// Cases

void run_lock(mdll_device &device, int ratio)
{
    mdll_report report;
    if (!bring_up(device, ratio, report)) return;
    print_report(report);
    hold_lock(device, ratio);
}

void run_ref_loss(mdll_device &device, int ratio)
{
    mdll_report report;
    mdll_status status;
    if (!bring_up(device, ratio, report)) return;
    print_report(report);

    // stop the reference for 2 us
    stop_reference(100.0, 2000.0);
    note("reference stops at %.1f ns for 2 us", time_ns() + 100.0);
    bus_wait(nullptr, 60);
    expect("mdll_check during the loss", mdll_check(&device, &status), MDLL_ERR_REF_LOST);
    if (pins_locked() || pins_hold() != 1) fail("pins during the loss: locked %d, hold %d", pins_locked(), pins_hold());

    // recover and lock again
    const double start_ns = time_ns();
    if (!expect("mdll_recover", mdll_recover(&device, &report), MDLL_OK)) return;
    note("locked again in %u reference cycles after the restart, %u polls for the reference, %.3f us after the call",
         report.lock_cycles, report.loss_polls, (time_ns() - start_ns) * 1e-3);
    std::printf("relock_cycles = %u\n", report.lock_cycles);
    if (report.recoveries != 1) fail("%u recoveries counted, expected 1", report.recoveries);
    if (!pins_locked()) fail("the locked pin is low after the recovery");
    hold_lock(device, ratio);
}

void run_ref_loss_bringup(mdll_device &device, int ratio)
{
    mdll_report report;

    // stop the reference for 1 us during the band search
    stop_reference(500.0, 1000.0);
    note("reference stops at %.1f ns for 1 us", time_ns() + 500.0);
    if (!bring_up(device, ratio, report)) return;
    print_report(report);
    if (report.recoveries != 1) fail("%u recoveries counted, expected 1", report.recoveries);
    hold_lock(device, ratio);
}

void run_ref_gone(mdll_device &device, int ratio)
{
    mdll_report report;
    mdll_status status;
    if (!bring_up(device, ratio, report)) return;

    // stop the reference for longer than the poll limit
    stop_reference(100.0, 1e6);
    bus_wait(nullptr, 60);
    expect("mdll_check during the loss", mdll_check(&device, &status), MDLL_ERR_REF_LOST);
    report.loss_polls = 0;
    expect("mdll_recover", mdll_recover(&device, &report), MDLL_ERR_REF_LOST);
    if (report.loss_polls != device.poll_limit)
        fail("%u polls for the reference, expected the limit of %u", report.loss_polls, device.poll_limit);
}

void run_stop(mdll_device &device, int ratio, int wanted, unsigned error)
{
    mdll_report report;
    expect("mdll_bringup", mdll_bringup(&device, ratio, &report), wanted);
    expect_halted(report, error);
}

void run_lock_timeout(mdll_device &device, int ratio)
{
    mdll_report report;
    note("poll limit %u", device.poll_limit);
    expect("mdll_bringup", mdll_bringup(&device, ratio, &report), MDLL_ERR_LOCK_TIMEOUT);
    const unsigned polls = report.start_polls + report.band_polls + report.lock_polls;
    if (polls != device.poll_limit) fail("%u polls, expected the limit of %u", polls, device.poll_limit);
}

void run_registers(mdll_device &device)
{
    uint16_t value = 0;

    // refused before the bus
    const unsigned long before = transfers;
    expect("mdll_read(0x14)", mdll_read(&device, 0x14, &value), MDLL_ERR_ADDRESS);
    expect("mdll_read(0x02)", mdll_read(&device, 0x02, &value), MDLL_ERR_ADDRESS);
    expect("mdll_write(0x20)", mdll_write(&device, 0x20, 1), MDLL_ERR_ADDRESS);
    expect("mdll_write(STATUS)", mdll_write(&device, MDLL_STATUS, 1), MDLL_ERR_READ_ONLY);
    expect("mdll_write(CODES)", mdll_write(&device, MDLL_CODES, 0), MDLL_ERR_READ_ONLY);
    expect("mdll_write(LOCK_CYCLES)", mdll_write(&device, MDLL_LOCK_CYCLES, 0), MDLL_ERR_READ_ONLY);
    if (transfers != before) fail("%lu refused calls reached the bus", transfers - before);

    // the driver's map against pslverr at every address
    int mismatches = 0;
    for (unsigned address = 0; address < 32; address++) {
        const int error = bus_read(nullptr, address, &value);
        if (error != !mdll_register_known(address)) {
            fail("offset 0x%02X gives pslverr %d, the driver takes it as %s", address, error,
                 mdll_register_known(address) ? "a register" : "no register");
            mismatches++;
        }
    }
    note("pslverr agrees with the driver's map at %d of 32 offsets", 32 - mismatches);

    // a read-only write on the bus leaves CODES at its reset value
    bus_write(nullptr, MDLL_CODES, 0);
    if (expect("mdll_read(CODES)", mdll_read(&device, MDLL_CODES, &value), MDLL_OK) && value != 0x200)
        fail("CODES reads 0x%X after a bus write, expected its reset value 0x200", value);

    // a writable register takes the write
    if (expect("mdll_write(CTRL)", mdll_write(&device, MDLL_CTRL, 0x0004), MDLL_OK) &&
        expect("mdll_read(CTRL)", mdll_read(&device, MDLL_CTRL, &value), MDLL_OK) && value != 0x0004)
        fail("CTRL reads 0x%X after writing 0x4", value);
    expect("mdll_write(CTRL)", mdll_write(&device, MDLL_CTRL, 0), MDLL_OK);
}

}  // namespace

int main(int argc, char **argv)
{
    std::unique_ptr<VerilatedContext> owned_context{new VerilatedContext};
    context = owned_context.get();
    context->commandArgs(argc, argv);
    std::unique_ptr<Vbringup_tb> owned_top{new Vbringup_tb{context, "TOP"}};
    top = owned_top.get();

    case_name = plusarg_text("case=");
    const int ratio = plusarg("ratio=", 16);
    const int polls = plusarg("polls=", 0);
    if (case_name.empty()) {
        std::printf("bringup_tb: +case=NAME is required\n");
        return 2;
    }

    // Release reset
    top->eval();
    svSetScope(svGetScopeFromName("TOP.bringup_tb"));
    while (!harness_ready()) {
        if (pclk_cycles() > READY_CYCLES) abandon("the harness never left reset");
        advance();
    }

    // Driver on the DPI bus
    const mdll_bus bus = {bus_read, bus_write, bus_wait, bus_log, nullptr};
    mdll_device device;
    mdll_init(&device, &bus, 0);
    if (polls > 0) device.poll_limit = static_cast<unsigned>(polls);
    note("N = %d, poll limit %u, %u bus cycles between polls", ratio, device.poll_limit, device.poll_gap);

    if (case_name == "lock") run_lock(device, ratio);
    else if (case_name == "ref_loss") run_ref_loss(device, ratio);
    else if (case_name == "ref_loss_bringup") run_ref_loss_bringup(device, ratio);
    else if (case_name == "ref_gone") run_ref_gone(device, ratio);
    else if (case_name == "trim_fail") run_stop(device, ratio, MDLL_ERR_TRIM, MDLL_LOGIC_TRIM);
    else if (case_name == "range_error") run_stop(device, ratio, MDLL_ERR_RANGE, MDLL_LOGIC_RANGE);
    else if (case_name == "lock_timeout") run_lock_timeout(device, ratio);
    else if (case_name == "registers") run_registers(device);
    else {
        std::printf("bringup_tb: unknown case %s\n", case_name.c_str());
        return 2;
    }

    note("%d failures at %.3f us, %lu bus transfers", failures, time_ns() * 1e-3, transfers);
    std::printf("case_failures = %d\n", failures);
    top->final();
    return 0;
}
