# ==============================================================================
# tests/logic/sequencer_cases.py    self-checking cases of the sequencer
# ==============================================================================

import cocotb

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
    report(dut, "run mode", lost_us=bench.first("loss_of_lock", moved) and f"{bench.first('loss_of_lock', moved) - moved:.2f}",
           relocked=relocked is not None, band=codes["band"])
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

@cocotb.test(timeout_time=300, timeout_unit="us")
async def reset_mid_sequence(dut):
    bench = Bench(dut, nominal())
    await bench.start()
    await bench.run_for(6.0)
    assert (await bench.status()).state == "measure"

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
