# ==============================================================================
# tests/logic/sequencer_cases.py    self-checking cases of the sequencer
# ==============================================================================

import cocotb
from cocotb.triggers import FallingEdge

from harness import BAND, COUNT, CTRL, SEARCH, STATUS, TRIM, Bench, control, nominal
from ricq.model.plant import band_table

COLD_START_US = 20.0           # the specification's cold start limit
SLIP_DETECT_US = 12.0          # 0.1 % error caught within this time


def done(status):
    return status.trim_done and status.locked


def iq_left_deg(bench, trim):
    return abs(bench.plant.iq_error_deg(trim))


async def cold_start(dut, parameters, limit_us=COLD_START_US, setup=None):
    bench = Bench(dut, parameters)
    await bench.start()
    if setup is not None:
        await setup(bench)
    status = await bench.wait_for(lambda s: done(s) or s.state == "fail", limit_us + 5.0)
    return bench, status


def report(dut, name, **figures):
    dut._log.info(name + ": " + ", ".join(f"{key} {value}" for key, value in figures.items()))


# ------------------------------------------------------------------------------
# Normal cold start
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=300, timeout_unit="us")
async def cold_start_nominal(dut):
    bench, status = await cold_start(dut, nominal())
    assert status is not None and done(status), f"no lock and trim: {status}"
    elapsed = bench.first("trim_done") - bench.released_us
    codes = await bench.codes()
    report(dut, "cold start", us=f"{elapsed:.2f}", band=codes["band"], trim=codes["trim"],
           searches=codes["search"][:2], vctrl=f"{bench.plant.vctrl:.3f}")
    assert elapsed <= COLD_START_US
    assert codes["band"] == 7
    assert not (status.band_fail or status.trim_fail or status.lock_fail or status.loss_of_lock)
    assert iq_left_deg(bench, codes["trim"]) <= abs(bench.plant.parameters.trim_step_deg)
    assert 0.3 <= bench.plant.vctrl <= 0.9


# ------------------------------------------------------------------------------
# Comparator offset above the detector signal
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=300, timeout_unit="us")
async def comparator_offset_over_signal(dut):
    # 12 mV of offset against 2.2 mV of signal at code 16, in both signs
    for offset in (12e-3, -12e-3):
        bench, status = await cold_start(dut, nominal(iq_error_code16_deg=0.5, comparator_offset_v=offset))
        assert status is not None and done(status), f"no lock and trim: {status}"
        codes = await bench.codes()
        left = iq_left_deg(bench, codes["trim"])
        report(dut, f"offset {offset * 1e3:+.0f} mV", searches=codes["search"][:2], trim=codes["trim"],
               left_deg=f"{left:.2f}")
        assert not status.trim_fail
        assert abs(codes["search"][0] - codes["search"][1]) >= 8
        assert left <= abs(bench.plant.parameters.trim_step_deg)
        bench.stop()


# ------------------------------------------------------------------------------
# Lock detector
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=300, timeout_unit="us")
async def one_band_off_never_locks(dut):
    # Band 9 cannot reach 6.4 GHz and rails 0.7 % high
    async def override(bench):
        await bench.write(BAND, 9)
        await bench.write(CTRL, control(band_override=True))

    bench, status = await cold_start(dut, nominal(), setup=override)
    report(dut, "band 9 forced", state=status.state if status else None, lock_fail=status and status.lock_fail,
           vctrl=f"{bench.plant.vctrl:.3f}")
    assert status is not None and status.state == "fail" and status.lock_fail
    assert bench.first("locked") is None
    await bench.run_for(5.0)
    assert bench.first("locked") is None


@cocotb.test(timeout_time=300, timeout_unit="us")
async def drift_after_lock_caught(dut):
    bench, status = await cold_start(dut, nominal())
    assert status is not None and done(status)
    plant = bench.plant

    # Track up to the top of band 7, then 0.1 % past it
    rail = 6.4e9 / plant.output_hz(7, 0.9) / plant.scale
    steps = 200
    for step in range(1, steps + 1):
        plant.scale = 1.0 + (rail - 1.0) * step / steps
        await bench.run_for(0.04)
    tracked = await bench.status()
    assert tracked.locked and not tracked.loss_of_lock, f"lost lock while tracking: {tracked}"

    plant.scale = rail * 0.999
    stepped = bench.now_us
    lost = await bench.wait_for(lambda s: s.loss_of_lock, 20.0, poll_cycles=1)
    caught = bench.first("loss_of_lock", stepped)
    report(dut, "0.1 % past the rail", caught_us=None if caught is None else f"{caught - stepped:.2f}",
           vctrl=f"{plant.vctrl:.3f}")
    assert lost is not None and caught is not None
    assert caught - stepped <= SLIP_DETECT_US


# ------------------------------------------------------------------------------
# End codes
# ------------------------------------------------------------------------------

def end_plant(reference_hz, band, offset_steps, step=0.0085):
    """Band band sits offset_steps band steps above the target at vmid."""
    target = 32 * reference_hz
    centre = target * (1 + step) ** (offset_steps - band)
    parameters = nominal(band_hz=band_table(centre_hz=centre, step=step))
    parameters.loop.reference_hz = reference_hz
    return parameters


@cocotb.test(timeout_time=300, timeout_unit="us")
async def end_codes(dut):
    cases = [
        ("band 0 reachable at 196 MHz",   196e6, 0, 0.3, None, "run"),
        ("band 15 reachable at 204 MHz",  204e6, 15, -0.3, None, "run"),
        ("band 15 short at 204 MHz",      204e6, 15, -1.3, None, "band"),
        ("band 0 too fast at 196 MHz",    196e6, 0, 1.3, None, "band"),
        ("band 15 short, reach 12",       204e6, 15, -1.6, 12, "lock"),
    ]
    for name, reference_hz, band, offset, reach, outcome in cases:
        async def widen(bench):
            await bench.write(BAND, reach << 16 | 8)

        bench, status = await cold_start(dut, end_plant(reference_hz, band, offset), limit_us=40.0,
                                         setup=widen if reach is not None else None)
        codes = await bench.codes()
        report(dut, name, state=status.state if status else None, band=codes["band"],
               band_fail=status and status.band_fail, lock_fail=status and status.lock_fail,
               locked=status and status.locked)
        assert status is not None
        assert codes["band"] == band
        if outcome == "run":
            assert done(status) and not status.band_fail
        else:
            assert status.state == "fail" and bench.first("locked") is None
            assert status.band_fail == (outcome == "band") and status.lock_fail == (outcome == "lock")
            assert bench.output("preset") == (outcome == "band")
        bench.stop()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def reference_and_bank_sweep(dut):
    # The reference range against a bank moved 4.2 % by process and temperature
    for reference_hz in (196e6, 200e6, 204e6):
        for scale in (0.958, 1.0, 1.042):
            parameters = nominal(band_hz=band_table(scale=scale))
            parameters.loop.reference_hz = reference_hz
            bench, status = await cold_start(dut, parameters)
            codes = await bench.codes()
            report(dut, f"{reference_hz / 1e6:.0f} MHz, bank x {scale}", band=codes["band"],
                   state=status and status.state, vctrl=f"{bench.plant.vctrl:.3f}")
            assert status is not None and done(status)
            assert 0.3 <= bench.plant.vctrl <= 0.9
            bench.stop()


# ------------------------------------------------------------------------------
# Loss of lock in the two modes
# ------------------------------------------------------------------------------

async def rail_after_lock(bench):
    """Moves every band 1.5 % down over 5 us, beyond what band 7 can follow."""
    steps = 125
    for step in range(1, steps + 1):
        bench.plant.scale = 1.0 - 0.015 * step / steps
        await bench.run_for(0.04)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def relock_in_run_mode(dut):
    bench, status = await cold_start(dut, nominal())
    assert status is not None and done(status)
    moved = bench.now_us
    await rail_after_lock(bench)
    relocked = await bench.wait_for(lambda s: s.loss_of_lock and done(s), 30.0)
    codes = await bench.codes()
    lost = bench.first("loss_of_lock", moved)
    regained = lost and bench.first("locked", lost)
    report(dut, "run mode", lost_us=lost and f"{lost - moved:.2f}", relocked=relocked is not None,
           relock_us=regained and f"{regained - lost:.2f}", band=codes["band"])
    assert relocked is not None and not relocked.band_fail and not relocked.trim_fail
    assert codes["band"] == 9
    assert bench.first("locked", moved) is not None


@cocotb.test(timeout_time=300, timeout_unit="us")
async def flag_in_trim_hold(dut):
    async def hold(bench):
        await bench.write(CTRL, control(hold=True))

    bench, status = await cold_start(dut, nominal(), setup=hold)
    assert status is not None and done(status)
    before = await bench.codes()
    moved = bench.now_us
    await rail_after_lock(bench)
    await bench.run_for(20.0)
    after = await bench.status()
    codes = await bench.codes()
    report(dut, "trim-hold mode", state=after.state, locked=after.locked, loss_of_lock=after.loss_of_lock,
           band=codes["band"], trim=codes["trim"])
    assert after.loss_of_lock and not after.locked and after.state == "run"
    assert codes["band"] == before["band"] and codes["trim"] == before["trim"]
    assert bench.first("locked", moved) is None


# ------------------------------------------------------------------------------
# Trim searches
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=300, timeout_unit="us")
async def trim_search_at_end(dut):
    # True null at code 28 and 10 steps of comparator offset
    parameters = nominal(iq_error_code16_deg=4.8, comparator_offset_v=10 * 0.4 * 4.3e-3)
    bench, status = await cold_start(dut, parameters)
    assert status is not None and status.trim_done
    codes = await bench.codes()
    report(dut, "null at 28", searches=codes["search"][:2], trim=codes["trim"], trim_fail=status.trim_fail)
    assert status.trim_fail and status.locked
    assert codes["search"][0] == 31 and 16 <= codes["search"][1] <= 19
    mean = (codes["search"][0] + codes["search"][1] + 1) // 2
    assert codes["trim"] == mean and bench.output("trim") == mean


@cocotb.test(timeout_time=300, timeout_unit="us")
async def trim_offset_beyond_range(dut):
    # 20 steps of comparator offset rail every search, two and four of them
    async def chop(bench):
        await bench.write(CTRL, control(chop=True))

    offset = 20 * 0.4 * 4.3e-3
    for sign, chopped in ((1, False), (-1, False), (1, True)):
        parameters = nominal(iq_error_code16_deg=0.5, comparator_offset_v=sign * offset)
        bench, status = await cold_start(dut, parameters, setup=chop if chopped else None)
        assert status is not None and done(status), f"no lock and trim: {status}"
        codes = await bench.codes()
        searches = codes["search"][:4 if chopped else 2]
        report(dut, f"offset {sign * offset * 1e3:+.1f} mV{', chopped' if chopped else ''}", searches=searches,
               trim=codes["trim"], trim_fail=status.trim_fail)
        ends = [31, 0] if sign > 0 else [0, 31]
        assert searches == ends * (2 if chopped else 1)
        assert status.trim_fail and status.state == "run"
        assert codes["trim"] == 16 and bench.output("trim") == 16
        bench.stop()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def worst_error_and_offset(dut):
    # Lowest detector gain, 2.5 deg of comparator offset, 1.7 deg about code 15.5
    gain = 3.17e-3
    for error, offset in ((1.5, 2.5 * gain), (-1.9, -2.5 * gain), (1.5, -2.5 * gain), (-1.9, 2.5 * gain)):
        parameters = nominal(iq_error_code16_deg=error, detector_v_per_deg=gain, comparator_offset_v=offset)
        bench, status = await cold_start(dut, parameters)
        assert status is not None and done(status)
        codes = await bench.codes()
        left = iq_left_deg(bench, codes["trim"])
        report(dut, f"error {error:+.1f} deg, offset {offset * 1e3:+.1f} mV", searches=codes["search"][:2],
               trim=codes["trim"], left_deg=f"{left:.2f}")
        assert not status.trim_fail
        assert all(0 < code < 31 for code in codes["search"][:2])
        assert left <= abs(parameters.trim_step_deg)
        bench.stop()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def chopped_detector_offset(dut):
    # 8 mV of detector offset is 1.9 deg that only chopping removes
    async def chop(bench):
        await bench.write(CTRL, control(chop=True))

    parameters = nominal(iq_error_code16_deg=0.3, detector_offset_v=8e-3, comparator_offset_v=5e-3)
    bench, status = await cold_start(dut, parameters, setup=chop)
    assert status is not None and done(status)
    codes = await bench.codes()
    left = iq_left_deg(bench, codes["trim"])
    report(dut, "chopped", searches=codes["search"], trim=codes["trim"], left_deg=f"{left:.2f}")
    assert not status.trim_fail
    assert left <= abs(parameters.trim_step_deg)


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=300, timeout_unit="us")
async def calibration_cannot_succeed(dut):
    # Every band 10 % slow, then an oscillator that never starts
    for name, parameters in (("10 % slow", nominal(band_hz=band_table(scale=0.9))),
                             ("no oscillation", nominal(bias_settle_s=1.0))):
        bench, status = await cold_start(dut, parameters)
        codes = await bench.codes()
        count = await bench.read(COUNT) & 0xFFFF
        report(dut, name, state=status and status.state, band=codes["band"], count=count)
        assert status is not None and status.state == "fail" and status.band_fail
        assert codes["band"] == 15 and bench.output("preset") == 1
        assert bench.first("locked") is None and not status.trim_done
        bench.stop()


# ------------------------------------------------------------------------------
# Reset in mid-sequence
# ------------------------------------------------------------------------------

async def in_band_search(dut):
    """A nominal bench 6 us after start, in the band search."""
    bench = Bench(dut, nominal())
    await bench.start()
    await bench.run_for(6.0)
    assert (await bench.status()).state == "measure"
    return bench


@cocotb.test(timeout_time=300, timeout_unit="us")
async def reset_mid_sequence(dut):
    bench = await in_band_search(dut)

    dut.rst_n.value = 0
    await bench.cycles(1)
    outputs = {name: bench.output(name) for name in ("en", "preset", "band", "trim", "comp_clk", "comp_swap", "det_chop")}
    expected = {"en": 0, "preset": 0, "band": 8, "trim": 16, "comp_clk": 0, "comp_swap": 0, "det_chop": 0}
    report(dut, "in reset", **outputs)
    assert outputs == expected
    assert (await bench.status()).state == "idle"

    await bench.cycles(3)
    dut.rst_n.value = 1
    released = bench.now_us
    status = await bench.wait_for(done, COLD_START_US + 5.0)
    assert status is not None and bench.first("trim_done", released) - released <= COLD_START_US


# ------------------------------------------------------------------------------
# Register writes out of range
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=300, timeout_unit="us")
async def register_write_out_of_range(dut):
    bench = Bench(dut, nominal())
    await bench.start()
    control_before = await bench.read(CTRL)

    refused = [(BAND, 20), (TRIM, 40), (CTRL, control(settle=0)), (CTRL, control() | 1 << 20),
               (COUNT, 1), (SEARCH, 1), (6, 1), (7, 0), (STATUS, 1 << 4)]
    for address, value in refused:
        await bench.write(address, value)
        status = await bench.status()
        assert status.register_error, f"write of {value:#x} to {address} taken"
        await bench.write(STATUS, 1 << 9)
        assert not (await bench.status()).register_error
    assert await bench.read(BAND) & 0xF == 8
    assert await bench.read(TRIM) & 0x1F == 16
    assert await bench.read(CTRL) == control_before

    await bench.write(TRIM, 21)
    assert await bench.read(TRIM) & 0x1F == 21 and not (await bench.status()).register_error
    report(dut, "refused writes", count=len(refused))

    status = await bench.wait_for(done, COLD_START_US + 5.0)
    assert status is not None and not status.register_error


# ------------------------------------------------------------------------------
# Power-down, fast wake and re-trim
# ------------------------------------------------------------------------------

WAKE_US = 0.5 * COLD_START_US  # a fast wake locks within half the cold start limit
DOWN_US = 50.0
FLAGS = ("loss_of_lock", "band_fail", "trim_fail", "lock_fail", "register_error")
HANDSHAKE = ("request", "acknowledge_rise_sync", "acknowledge_fall_sync")


def nearest_band(plant):
    """The band whose vmid frequency is nearest the target, as the band search finds it."""
    target = plant.loop.reference_hz * plant.loop.division
    vmid = plant.parameters.vmid_v
    return min(range(16), key=lambda band: abs(plant.output_hz(band, vmid) - target))


async def power_down(bench, microseconds, word, poll_cycles=2):
    """Holds CTRL at word (power-down set) for microseconds.

    Returns the time of the write, every fault seen on a poll, and the
    handshake (request and both acknowledges) in the cycle that en fell.
    """
    before = await bench.status()
    codes = (bench.output("band"), bench.output("trim"))
    await bench.write(CTRL, word)
    written = bench.now_us
    await FallingEdge(bench.dut.clk)
    handshake_at_fall = [bench.output(name) for name in HANDSHAKE]
    faults = []
    while bench.now_us < written + microseconds:
        status = await bench.status()
        flagged = [name for name in FLAGS if getattr(status, name) and not getattr(before, name)]
        if status.state != "idle" or status.locked or flagged:
            faults.append(f"{bench.now_us:.3f} us: state {status.state}, locked {status.locked}, flags {flagged}")
        outputs = {name: bench.output(name) for name in ("en", "preset", "comp_clk", "comp_swap", "det_chop")}
        if any(outputs.values()) or (bench.output("band"), bench.output("trim")) != codes:
            faults.append(f"{bench.now_us:.3f} us: outputs {outputs}, band and trim "
                          f"{bench.output('band'), bench.output('trim')} against {codes}")

        # The handshake rests at its reset state once the synchronisers have caught up
        if bench.now_us > written + 0.05:
            handshake = [bench.output(name) for name in HANDSHAKE]
            if any(handshake):
                faults.append(f"{bench.now_us:.3f} us: handshake request and acknowledges {handshake}")
        await bench.cycles(poll_cycles)
    faults += [f"{name} rose while down" for name in bench.risen(written, bench.now_us)]
    return written, faults, handshake_at_fall


async def wake(bench, word):
    await bench.write(CTRL, word)
    return bench.now_us


async def locked_after(bench, since_us, limit_us=COLD_START_US + 5.0):
    """Waits for the first lock after since_us and returns (status, lock time from since_us)."""
    status = await bench.wait_for(lambda s: s.locked or s.state == "fail", limit_us)
    regained = bench.first("locked", since_us)
    return status, None if regained is None else regained - since_us


@cocotb.test(timeout_time=500, timeout_unit="us")
async def power_down_and_wake(dut):
    for hold in (False, True):
        mode = "trim-hold" if hold else "run"

        async def setup(bench):
            await bench.write(CTRL, control(hold=hold))

        bench, status = await cold_start(dut, nominal(), setup=setup)
        assert status is not None and done(status), f"{mode}: no cold lock: {status}"
        before = await bench.codes()

        _, faults, _ = await power_down(bench, DOWN_US, control(hold=hold, power_down=True))
        assert faults == [], f"{mode}: " + "; ".join(faults[:5])

        released = await wake(bench, control(hold=hold))
        status, lock_us = await locked_after(bench, released)
        await bench.run_for(5.0)
        after = await bench.status()
        codes = await bench.codes()
        report(dut, f"wake in {mode} mode", lock_us=lock_us and f"{lock_us:.2f}", band=codes["band"],
               trim=codes["trim"],
               states=" ".join(f"{name} {time - released:.2f}" for name, time in bench.states if time >= released))
        assert lock_us is not None and lock_us <= WAKE_US, f"{mode}: wake lock after {lock_us} us"
        assert after.state == "run" and after.locked and after.trim_done
        assert not any(getattr(after, name) for name in FLAGS), f"{mode}: {after}"
        assert (codes["band"], codes["trim"]) == (before["band"], before["trim"])
        assert bench.entered("measure", released) == [] and len(bench.entered("confirm", released)) == 1
        assert bench.entered("trim", released) == [] and bench.risen(released) == ["locked"]
        bench.stop()


async def wake_and_trim(dut, bench, name):
    """Releases power-down, waits for lock and trim, prints both times and returns (release, status, codes, I/Q left)."""
    released = await wake(bench, control())
    status = await bench.wait_for(done, COLD_START_US + 5.0)
    lock_us = bench.first("locked", released) - released
    trimmed = bench.first("trim_done", released)
    codes = await bench.codes()
    left = iq_left_deg(bench, codes["trim"])
    report(dut, name, lock_us=f"{lock_us:.2f}",
           trim_us=trimmed and f"{trimmed - released - lock_us:.2f}", band=codes["band"], trim=codes["trim"],
           left_deg=f"{left:.2f}")
    assert status is not None and trimmed is not None and lock_us <= WAKE_US
    return released, status, codes, left


@cocotb.test(timeout_time=500, timeout_unit="us")
async def wake_trims_when_asked(dut):
    gain = 3.17e-3

    # Re-trim asked while down, with the I/Q error moved by four steps meanwhile
    parameters = nominal(iq_error_code16_deg=1.5, detector_v_per_deg=gain, comparator_offset_v=2.5 * gain)
    bench, status = await cold_start(dut, parameters)
    assert status is not None and done(status)
    before = await bench.codes()
    band = before["band"]
    _, faults, _ = await power_down(bench, 10.0, control(power_down=True))
    assert faults == [], "; ".join(faults[:5])
    await bench.write(CTRL, control(power_down=True, retrim=True))
    assert await bench.read(CTRL) == control(power_down=True, retrim=True)
    bench.plant.parameters.iq_error_code16_deg += 4 * abs(parameters.trim_step_deg)
    assert iq_left_deg(bench, before["trim"]) > abs(parameters.trim_step_deg)

    released, status, codes, left = await wake_and_trim(dut, bench, "re-trim asked before the wake")
    assert bench.entered("measure", released) == [] and len(bench.entered("trim", released)) == 1
    assert codes["band"] == band and left <= abs(parameters.trim_step_deg)
    assert await bench.read(CTRL) == control()
    assert not any(getattr(status, name) for name in FLAGS)
    bench.stop()

    # Power-down in the middle of the first trim, which the wake must finish
    bench = Bench(dut, nominal())
    await bench.start()
    assert await bench.wait_for(lambda s: s.state == "trim", COLD_START_US + 5.0, poll_cycles=1) is not None
    await bench.cycles(30)
    band = (await bench.codes())["band"]
    _, faults, _ = await power_down(bench, 10.0, control(power_down=True))
    assert faults == [], "; ".join(faults[:5])
    assert not (await bench.status()).trim_done
    released, _, codes, left = await wake_and_trim(dut, bench, "wake after a cut trim")
    assert bench.entered("measure", released) == [] and codes["band"] == band
    assert left <= abs(bench.plant.parameters.trim_step_deg)


@cocotb.test(timeout_time=500, timeout_unit="us")
async def power_down_mid_window(dut):
    # window_timer read at a falling edge is the cycles left to the boundary. The
    # status read and the write take three more cycles, so en falls from three
    # cycles after a boundary (request just toggled) to four cycles before one.
    bench, status = await cold_start(dut, nominal())
    assert status is not None and done(status)
    plant = bench.plant
    expected = 800 * plant.output_hz(7, plant.parameters.vmid_v) / (plant.loop.division * plant.loop.reference_hz)
    seen = []
    unanswered = 0
    for left in range(8):
        while True:
            await FallingEdge(dut.clk)
            if bench.output("window_timer") == left and bench.output("window_active"):
                break
        _, faults, handshake = await power_down(bench, 5.0, control(power_down=True))
        after_boundary = 3 - left
        assert faults == [], f"en {after_boundary} cycles after the boundary: " + "; ".join(faults[:5])
        if handshake[0] != handshake[1] or handshake[0] != handshake[2]:
            unanswered += 1

        released = await wake(bench, control())
        await bench.wait_for(lambda s: s.state in ("lock", "measure", "fail"), 5.0, poll_cycles=1)
        count = await bench.read(COUNT) & 0xFFFF
        status, lock_us = await locked_after(bench, released)
        seen.append((after_boundary, handshake, count, lock_us and round(lock_us, 2)))
        assert status is not None and status.state == "run" and lock_us <= WAKE_US, f"{seen[-1]}: {status}"
        assert abs(count - expected) <= 1, f"{seen[-1]}: confirm window counted {count}, {expected:.1f} expected"
        assert bench.entered("measure", released) == []
    report(dut, "power-down about a window boundary", expected=f"{expected:.1f}",
           runs=" ".join(f"{cycles:+d}:{''.join(map(str, shake))}:{count}:{lock}" for cycles, shake, count, lock in seen))
    assert unanswered >= 1, "no power-down left a request unanswered"


@cocotb.test(timeout_time=500, timeout_unit="us")
async def wake_after_band_drift(dut):
    # Every band moves 1.2 steps while down, beyond the 0.7 step of BAND.reach
    for scale in (1.0085 ** 1.2, 1.0085 ** -1.2):
        bench, status = await cold_start(dut, nominal())
        assert status is not None and done(status)
        _, faults, _ = await power_down(bench, 20.0, control(power_down=True))
        assert faults == [], "; ".join(faults[:5])
        bench.plant.scale = scale
        right = nearest_band(bench.plant)

        released = await wake(bench, control())
        status = await bench.wait_for(lambda s: done(s) or s.state == "fail", COLD_START_US + 5.0)
        lock_us = bench.first("locked", released)
        codes = await bench.codes()
        report(dut, f"bands x {scale:.4f} while down", band=codes["band"], right=right,
               lock_us=lock_us and f"{lock_us - released:.2f}", vctrl=f"{bench.plant.vctrl:.3f}",
               states=" ".join(name for name, time in bench.states if time >= released))
        assert status is not None and done(status), f"no lock after the wake: {status}"
        assert len(bench.entered("confirm", released)) == 1 and bench.entered("measure", released) != []
        assert codes["band"] == right != 7
        assert lock_us - released <= COLD_START_US
        assert not any(getattr(status, name) for name in FLAGS)
        assert 0.3 <= bench.plant.vctrl <= 0.9
        bench.stop()


@cocotb.test(timeout_time=500, timeout_unit="us")
async def retrim_after_iq_drift(dut):
    # Lowest detector gain with 2.5 deg of comparator offset, then the I/Q error
    # moves by 1.5 deg (3.75 steps) with the loop locked
    gain = 3.17e-3
    runs = [(1.5, 2.5 * gain, 1.5, False), (-1.9, -2.5 * gain, -1.5, False), (1.5, -2.5 * gain, -1.5, True),
            (-1.9, 2.5 * gain, 1.5, True)]
    for error, offset, drift, hold in runs:
        async def setup(bench):
            await bench.write(CTRL, control(hold=hold))

        parameters = nominal(iq_error_code16_deg=error, detector_v_per_deg=gain, comparator_offset_v=offset)
        bench, status = await cold_start(dut, parameters, setup=setup)
        assert status is not None and done(status)
        before = await bench.codes()
        step = abs(parameters.trim_step_deg)
        bench.plant.parameters.iq_error_code16_deg += drift
        drifted = iq_left_deg(bench, before["trim"])
        assert drifted > step

        decisions = bench.decisions
        await bench.write(CTRL, control(hold=hold, retrim=True))
        asked = bench.now_us
        faults = []
        cleared = None
        while bench.now_us < asked + 5.0:
            status = await bench.status()
            if not status.trim_done and cleared is None:
                cleared = bench.now_us
            if not status.locked or status.loss_of_lock or status.state not in ("run", "trim", "load"):
                faults.append(f"{bench.now_us:.3f} us: {status}")
            if bench.output("preset") or not bench.output("en") or bench.output("band") != before["band"]:
                faults.append(f"{bench.now_us:.3f} us: preset {bench.output('preset')}, band {bench.output('band')}")
            if cleared is not None and status.trim_done:
                break
            await bench.cycles(1)
        trimmed = bench.first("trim_done", asked)
        codes = await bench.codes()
        left = iq_left_deg(bench, codes["trim"])
        name = f"error {error:+.1f} deg, offset {offset * 1e3:+.1f} mV, drift {drift:+.1f} deg{', hold' if hold else ''}"
        report(dut, name, trim=f"{before['trim']} to {codes['trim']}", searches=codes["search"][:2],
               drifted_deg=f"{drifted:.2f}", left_deg=f"{left:.2f}",
               trim_us=trimmed and f"{trimmed - asked:.2f}")
        assert faults == [], "; ".join(faults[:5])
        assert cleared is not None and trimmed is not None and cleared < trimmed
        assert bench.decisions - decisions == 10 and await bench.read(CTRL) == control(hold=hold)
        assert codes["band"] == before["band"] and left <= step
        status = await bench.status()
        assert status.state == "run" and status.locked and not status.trim_fail
        assert bench.first("loss_of_lock", asked) is None
        bench.stop()


@cocotb.test(timeout_time=500, timeout_unit="us")
async def power_down_mid_search(dut):
    bench = await in_band_search(dut)
    _, faults, _ = await power_down(bench, 20.0, control(power_down=True))
    assert faults == [], "; ".join(faults[:5])
    assert bench.first("locked") is None

    released = await wake(bench, control())
    status = await bench.wait_for(lambda s: done(s) or s.state == "fail", COLD_START_US + 5.0)
    trimmed = bench.first("trim_done", released)
    codes = await bench.codes()
    report(dut, "power-down in the band search", band=codes["band"], trim=codes["trim"],
           us=trimmed and f"{trimmed - released:.2f}")
    assert status is not None and done(status) and codes["band"] == 7
    assert bench.entered("confirm", released) == [] and len(bench.entered("measure", released)) == 5
    assert trimmed - released <= COLD_START_US
    assert not any(getattr(status, name) for name in FLAGS)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def mode_register_bits(dut):
    bench = Bench(dut, nominal())
    await bench.start()
    assert await bench.read(CTRL) == control() == 0x0605

    # Power-down and a re-trim request before the first lock
    await bench.write(CTRL, control(power_down=True))
    await bench.cycles(2)
    assert await bench.read(CTRL) == control(power_down=True)
    assert (await bench.status()).state == "idle" and bench.output("en") == 0
    await bench.write(CTRL, control(power_down=True, retrim=True))
    await bench.write(CTRL, control(power_down=True))
    assert await bench.read(CTRL) == control(power_down=True, retrim=True), "a written 0 cleared the request"
    await bench.write(CTRL, control() | 1 << 16)
    status = await bench.status()
    assert status.register_error and status.state == "idle"
    assert await bench.read(CTRL) == control(power_down=True, retrim=True)
    await bench.write(STATUS, 1 << 9)

    # The cold start's trim takes the request, so one trim runs
    released = await wake(bench, control())
    status = await bench.wait_for(done, COLD_START_US + 5.0)
    assert status is not None and bench.decisions == 10
    assert bench.entered("confirm") == [] and bench.first("trim_done", released) - released <= COLD_START_US
    assert await bench.read(CTRL) == control()

    # Held while the trim override is on, taken once it is off
    await bench.write(CTRL, control(trim_override=True, retrim=True))
    await bench.run_for(2.0)
    assert await bench.read(CTRL) == control(trim_override=True, retrim=True)
    assert bench.decisions == 10 and (await bench.status()).state == "run"
    await bench.write(CTRL, control())
    status = await bench.wait_for(lambda s: s.trim_done and bench.decisions == 20, 3.0)
    assert status is not None and await bench.read(CTRL) == control()
    report(dut, "mode bits", decisions=bench.decisions, ctrl=f"{await bench.read(CTRL):#06x}")
