"""Cases of the logic bench, each a cocotb test around the plant."""
import statistics

import cocotb
import numpy as np

from benches.logic.harness import (
    ACQUIRE, BAND, CHANNEL, COUNT, CTRL, DTC_GAIN, ENABLE, FAILED, GAIN_CAP, GAIN_LIMIT, Harness, LMS, LOCK,
    LOSS, OFFSET_LIMIT, OVERRIDE, REFUSED, SEARCH, SEARCH_FAILED, SETTLE, START, STATUS, TRACK, VTUNE_HIGH,
    VTUNE_LOW, WARM, state_of)
from model.plant import PlantParameters, channel_frequency

COLD_LIMIT = 3200          # 40 us, the cold-start budget
WINDOW = 256
SETTLED_HZ = 20e3

# bleed LSB of the pump bench (bleed_lsb_na_mid) at each corner
BLEED_LSB_A = {"tt": 27.0e-9, "ss": 23.3e-9, "ff": 31.5e-9}
TONE_LIMIT_DBC = -50
# whole periods of the offset loop's two-window cycle and of 80-cycle blocks
TONE_CYCLES = 20 * WINDOW
TONE_BLOCK = 80

# vtune within 10 mV of the preset over a count window, as the design review's K3 asks of the pump
COUNT_VTUNE_V = 10e-3
RAIL_V = 0.1


def locked(status):
    return status & LOCK and state_of(status) == TRACK


def nearest_band(bench):
    return bench.parameters.nearest_band(channel_frequency(bench.channel))


def true_gain(bench):
    return 256 * bench.parameters.true_gain(channel_frequency(bench.channel))


async def warm(bench, lms=False, gain=None, bleed=16, band=None):
    """Warm start at the case's channel from a stored band, gain and bleed."""
    await bench.reset(band=nearest_band(bench) if band is None else band,
                      gain=round(true_gain(bench)) if gain is None else gain, bleed=bleed)
    await bench.write(CHANNEL, bench.channel)
    await bench.write(CTRL, ENABLE | WARM | (LMS if lms else 0))


async def settle_check(bench, limit, loss_allowed=False):
    """Lock within limit cycles, then frequency, vtune and lock held over two more windows."""
    waited = await bench.wait_for(locked, limit)
    bench.check("lock", waited is not None, f"after {waited} cycles")
    held = await bench.hold(lambda status: status & LOCK and (loss_allowed or not status & LOSS), 2 * WINDOW)
    bench.check("lock held", held, f"status {bench.status():#06x}")
    error = bench.plant.frequency_error(WINDOW)
    bench.check("frequency", abs(error) < SETTLED_HZ, f"{error / 1e3:+.2f} kHz")
    vtune = bench.plant.filter.vtune
    bench.check("vtune in window", 0.4 < vtune < 1.4, f"{vtune:.3f} V")
    return waited


# cold start
async def cold_start(dut, channel):
    bench = Harness(dut, f"cold_{2400 + channel}", channel)
    await bench.reset()
    await bench.write(CHANNEL, channel)
    await bench.write(CTRL, ENABLE | LMS)
    waited = await settle_check(bench, COLD_LIMIT)
    band = (await bench.read(BAND)) >> 8 & 15
    distance = bench.parameters.band_frequency(band) - channel_frequency(channel)
    bench.check("band found", abs(distance) <= 22e6, f"band {band}, {distance / 1e6:+.1f} MHz at the preset")
    bench.check("cold start time", waited is not None and waited <= COLD_LIMIT, f"lock after {waited} cycles")
    bench.finish()


@cocotb.test()
async def cold_2401(dut):
    await cold_start(dut, 1)


@cocotb.test()
async def cold_2440(dut):
    await cold_start(dut, 40)


@cocotb.test()
async def cold_2479(dut):
    await cold_start(dut, 79)


@cocotb.test()
async def cold_2480(dut):
    await cold_start(dut, 80)


@cocotb.test()
async def cold_2483(dut):
    await cold_start(dut, 83)


@cocotb.test()
async def calibration_fails(dut):
    """Every band lies below the channel, so the search cannot succeed."""
    bench = Harness(dut, "calibration_fails", 40, PlantParameters(band_top_hz=2350e6))
    await bench.reset()
    await bench.write(CTRL, ENABLE | LMS)
    ever_locked = False
    for _ in range(0, 5000, 64):
        await bench.run(64)
        ever_locked |= bool(bench.status() & LOCK)
        if state_of(bench.status()) == FAILED:
            break
    status = bench.status()
    bench.check("failed state", state_of(status) == FAILED, f"state {state_of(status)}")
    bench.check("search failed flag", status & SEARCH_FAILED, f"status {status:#06x}")
    bench.check("never locked", not ever_locked)
    # The preset brings vtune back from the rail ACQUIRE left it at through its 1.85 us pole,
    # so twelve windows (about 20 poles) pass before it is compared with vdd/2.
    await bench.run(12 * WINDOW)
    preset = bench.plant.parameters.vtune_preset
    bench.check("loop open", int(dut.pre.value) == 1 and abs(bench.plant.filter.vtune - preset) < 1e-3,
                f"pre {int(dut.pre.value)}, vtune {bench.plant.filter.vtune:.4f} V against the preset {preset:.4f} V")
    bench.finish()


# restart of the band search with vtune at a rail
def vtune_now(bench):
    """vtune at the last falling edge; the plant's filter already stands at the end of the running cycle."""
    records = bench.plant.records
    return records[-2].vtune if len(records) > 1 else bench.plant.filter.vtune


async def follow(bench, stop, limit):
    """Every cycle's state, count flag, pre and vtune until stop(status) holds or limit cycles pass."""
    samples = []
    for _ in range(limit):
        await bench.run(1)
        status = bench.status()
        samples.append((state_of(status), int(bench.dut.counting.value), int(bench.dut.pre.value),
                        vtune_now(bench)))
        if stop(status):
            break
    return samples


def state_runs(samples):
    runs = []
    for state, *_ in samples:
        if runs and runs[-1][0] == state:
            runs[-1][1] += 1
        else:
            runs.append([state, 1])
    return runs


async def restart_search(bench, stop, limit):
    """Issue START with vtune at a rail, follow the logic to stop, and check the way to the first count."""
    preset = bench.parameters.vtune_preset
    vtune = vtune_now(bench)
    bench.check("vtune at a rail", min(vtune, bench.parameters.vdd - vtune) < RAIL_V,
                f"{vtune:.3f} V in state {state_of(bench.status())}")
    await bench.write(CTRL, ENABLE | START | LMS)
    samples = await follow(bench, stop, limit)
    runs = state_runs(samples)
    dut = bench.dut
    dut._log.info("%s states after the restart: %s", bench.name, " ".join(f"{state}x{length}" for state, length in runs))

    states = [state for state, _ in runs]
    searched = SEARCH in states
    bench.check("settle before the search", searched and SETTLE in states[:states.index(SEARCH)],
                f"states {states}")
    first = next((index for index, sample in enumerate(samples) if sample[0] == SETTLE), len(samples))
    last = max((index for index, sample in enumerate(samples) if sample[0] == SEARCH), default=first)
    held = all(sample[2] == 1 for sample in samples[first:last + 1])
    bench.check("preset through settle and search", searched and held,
                f"pre low in {sum(1 for sample in samples[first:last + 1] if sample[2] != 1)} cycles")

    counts = [index for index, sample in enumerate(samples) if sample[0] == SEARCH and sample[1]]
    if not counts:
        bench.check("vtune at the first count", False, "no count in the search")
        return samples
    start = samples[counts[0]][3] - preset
    worst = max(abs(samples[index][3] - preset) for index in counts)
    bench.figure("restart_count_vtune_mv", 1e3 * worst)
    bench.check("vtune at the first count", abs(start) < COUNT_VTUNE_V,
                f"{1e3 * start:+.1f} mV from the preset {counts[0]} cycles after the restart")
    bench.check("vtune over every count", worst < COUNT_VTUNE_V, f"{1e3 * worst:.1f} mV at most")
    return samples


@cocotb.test()
async def restart_from_stale_band(dut):
    """A warm start four bands below the channel rails vtune, and START searches again."""
    bench = Harness(dut, "restart_from_stale_band", 40)
    stale = nearest_band(bench) + 4
    await warm(bench, lms=True, band=stale)
    await bench.run(8 * WINDOW)
    status = bench.status()
    bench.check("railed in track", state_of(status) == TRACK and status & VTUNE_HIGH and not status & LOCK,
                f"status {status:#06x}, vtune {bench.plant.filter.vtune:.3f} V")

    await restart_search(bench, lambda status: state_of(status) in (ACQUIRE, FAILED), COLD_LIMIT)
    await settle_check(bench, COLD_LIMIT)
    band = (await bench.read(BAND)) >> 8 & 15
    distance = bench.parameters.band_frequency(band) - channel_frequency(bench.channel)
    bench.check("band found", abs(distance) <= 22e6, f"band {band}, {distance / 1e6:+.1f} MHz at the preset")
    bench.check("band changed", band != stale, f"band {band}, stale band {stale}")
    bench.finish()


@cocotb.test()
async def restart_after_failure(dut):
    """START right after FAILED, while vtune is still at the rail ACQUIRE drove it to; the search fails again."""
    bench = Harness(dut, "restart_after_failure", 40, PlantParameters(band_top_hz=2350e6))
    await bench.reset()
    await bench.write(CTRL, ENABLE | LMS)
    await bench.wait_for(lambda status: state_of(status) == ACQUIRE, 5000, step=16)
    failed = await bench.wait_for(lambda status: state_of(status) == FAILED, 5000, step=1)
    bench.check("first failure", failed is not None, f"state {state_of(bench.status())}")

    samples = await restart_search(bench, lambda status: state_of(status) == FAILED, 5000)
    status = bench.status()
    bench.check("failed again", state_of(status) == FAILED, f"state {state_of(status)}")
    bench.check("search failed flag", status & SEARCH_FAILED, f"status {status:#06x}")
    bench.check("never locked", not any(sample[0] == TRACK for sample in samples) and not status & LOCK)
    await bench.run(12 * WINDOW)
    preset = bench.parameters.vtune_preset
    bench.check("loop open", int(dut.pre.value) == 1 and abs(bench.plant.filter.vtune - preset) < 1e-3,
                f"pre {int(dut.pre.value)}, vtune {bench.plant.filter.vtune:.4f} V against the preset {preset:.4f} V")
    bench.finish()


# gain LMS from a 20 % error
async def lms_case(dut, channel, scale):
    # The high cases take the fast corner's loop (92 MHz/V, 0.5 pF on vtune, about 1.8 MHz) and a
    # +5 ps arbiter, where the offset loop moves the sign's threshold with the residue pattern.
    parameters = PlantParameters()
    if scale > 1:
        parameters = PlantParameters(gain_hz_per_v=92e6, c3=0.5e-12, arbiter_offset_s=5e-12)
    bench = Harness(dut, f"lms_{2400 + channel}_{'high' if scale > 1 else 'low'}", channel, parameters)
    target = true_gain(bench)
    await warm(bench, lms=True, gain=round(target * scale))
    errors = []
    for _ in range(32):
        await bench.run(1024)
        gain = await bench.read(DTC_GAIN)
        errors.append(gain / target - 1)
        dut._log.info("%s gain error %+.3f %%", bench.name, 100 * errors[-1])
        if len(errors) >= 4 and all(abs(error) < 0.003 for error in errors[-4:]) or abs(errors[-1]) > 0.4:
            break
    bench.check("gain converged", len(errors) >= 4 and all(abs(error) < 0.003 for error in errors[-4:]),
                f"error {100 * errors[-1]:+.2f} % after {1024 * len(errors)} cycles")
    residual = statistics.pstdev(bench.plant.skews(WINDOW))
    bench.check("residual", residual < 1e-12, f"{residual * 1e12:.2f} ps rms")
    bench.check("lock", locked(bench.status()), f"status {bench.status():#06x}")
    bench.finish()


@cocotb.test()
async def lms_2401_high(dut):
    await lms_case(dut, 1, 1.2)


@cocotb.test()
async def lms_2401_low(dut):
    await lms_case(dut, 1, 0.8)


@cocotb.test()
async def lms_2479_high(dut):
    await lms_case(dut, 79, 1.2)


@cocotb.test()
async def lms_2479_low(dut):
    await lms_case(dut, 79, 0.8)


@cocotb.test()
async def lms_2481_high(dut):
    await lms_case(dut, 81, 1.2)


@cocotb.test()
async def lms_2481_low(dut):
    await lms_case(dut, 81, 0.8)


# offset loop against the arbiter's offset
def offset_tone(bench):
    """Largest tone (dBc at the channel) of the lock point below 500 kHz, and its offset in kHz.

    Means over 80 cycles drop the residue pattern and the bleed's dither, which both repeat
    within 80 cycles, and leave the offset loop's own tone, corrected for the mean's droop.
    """
    skews = bench.plant.skews(TONE_CYCLES)
    if len(skews) != TONE_CYCLES:
        return None, None
    means = np.reshape(skews, (-1, TONE_BLOCK)).mean(axis=1)

    # model.spur's spur_dbc on numpy alone, because scipy fails to import under cocotb
    amplitude = 2 * np.abs(np.fft.rfft(means - means.mean())) / means.size
    amplitude[0] = 0.0
    amplitude[-1] /= 2
    index = int(np.argmax(amplitude))
    offset = index / means.size
    droop = np.sin(np.pi * offset) / (TONE_BLOCK * np.sin(np.pi * offset / TONE_BLOCK)) if index else 1.0
    level = 20 * np.log10(np.pi * channel_frequency(bench.channel) * amplitude[index] / droop)
    return level, offset * bench.parameters.reference_hz / TONE_BLOCK / 1e3


async def offset_case(dut, channel, offset, corner):
    parameters = PlantParameters(arbiter_offset_s=offset, bleed_lsb_a=BLEED_LSB_A[corner])
    name = f"offset_{2400 + channel}_{'plus' if offset > 0 else 'minus'}5ps_{corner}"
    bench = Harness(dut, name, channel, parameters)
    await warm(bench, lms=True)
    await bench.run(24 * WINDOW + TONE_CYCLES)
    mean = bench.plant.sign_mean(4 * WINDOW)
    bench.check("sign balanced", 0.3 <= mean <= 0.7, f"mean {mean:.2f} over 1024 cycles")
    charge = parameters.zero_skew_charge_c + parameters.pump_current(4) * offset
    expected = 16 - charge / (parameters.bleed_lsb_a / parameters.reference_hz)
    bleed = (await bench.read(COUNT)) >> 11
    bench.check("bleed", abs(bleed - expected) <= 2.5, f"code {bleed}, balance at {expected:.1f}")
    skews = bench.plant.skews(4 * WINDOW)
    skew = statistics.mean(skews)
    bench.check("lock point", abs(skew - offset) < 1.5e-12, f"mean skew {skew * 1e12:+.2f} ps")
    residual = statistics.pstdev(skews)
    bench.check("residual", residual < 1e-12, f"{residual * 1e12:.2f} ps rms")
    tone, tone_khz = offset_tone(bench)
    if tone is None:
        bench.check("offset tone", False, "a cycle without a skew")
    else:
        bench.figure("offset_tone_dbc", tone)
        bench.check("offset tone", tone <= TONE_LIMIT_DBC, f"{tone:.1f} dBc at {tone_khz:.1f} kHz")
    status = bench.status()
    bench.check("no offset limit", not status & OFFSET_LIMIT, f"status {status:#06x}")
    bench.check("lock", locked(status) and not status & LOSS, f"status {status:#06x}")
    bench.finish()


@cocotb.test()
async def offset_2401_plus5ps_tt(dut):
    await offset_case(dut, 1, 5e-12, "tt")


@cocotb.test()
async def offset_2401_plus5ps_ss(dut):
    await offset_case(dut, 1, 5e-12, "ss")


@cocotb.test()
async def offset_2401_plus5ps_ff(dut):
    await offset_case(dut, 1, 5e-12, "ff")


@cocotb.test()
async def offset_2440_minus5ps_tt(dut):
    await offset_case(dut, 40, -5e-12, "tt")


@cocotb.test()
async def offset_2440_minus5ps_ss(dut):
    await offset_case(dut, 40, -5e-12, "ss")


@cocotb.test()
async def offset_2440_minus5ps_ff(dut):
    await offset_case(dut, 40, -5e-12, "ff")


@cocotb.test()
async def offset_2479_plus5ps_tt(dut):
    await offset_case(dut, 79, 5e-12, "tt")


@cocotb.test()
async def offset_2479_plus5ps_ss(dut):
    await offset_case(dut, 79, 5e-12, "ss")


@cocotb.test()
async def offset_2479_plus5ps_ff(dut):
    await offset_case(dut, 79, 5e-12, "ff")


@cocotb.test()
async def offset_2480_minus5ps_tt(dut):
    await offset_case(dut, 80, -5e-12, "tt")


@cocotb.test()
async def offset_2480_minus5ps_ss(dut):
    await offset_case(dut, 80, -5e-12, "ss")


@cocotb.test()
async def offset_2480_minus5ps_ff(dut):
    await offset_case(dut, 80, -5e-12, "ff")


# lock detection with the divider edge near the clock's rising edge
async def timing_case(dut, name, straddle, parameters=None):
    parameters = parameters or PlantParameters()
    if straddle:
        # div reaches the logic within the DTC's range of the rising clock edge
        parameters.divider_wire_s = parameters.clock_tree_s + parameters.dtc_base_s + 0.5 / 2401e6
    bench = Harness(dut, name, 1, parameters)
    await warm(bench, lms=True)
    waited = await bench.wait_for(locked, 4 * WINDOW)
    bench.check("lock", waited is not None, f"after {waited} cycles")
    held = await bench.hold(lambda status: status & LOCK and not status & LOSS, 16 * WINDOW)
    bench.check("no loss of lock", held, f"status {bench.status():#06x}")
    bench.finish()


@cocotb.test()
async def lock_detect_delays(dut):
    await timing_case(dut, "lock_detect_delays", straddle=False)


@cocotb.test()
async def lock_detect_ss(dut):
    await timing_case(dut, "lock_detect_ss", straddle=False,
                      parameters=PlantParameters(dtc_base_s=882e-12, dtc_lsb_s=1.057e-12))


@cocotb.test()
async def lock_detect_straddle(dut):
    await timing_case(dut, "lock_detect_straddle", straddle=True)


# oscillator stuck off the channel
async def stuck_case(dut, name, offset):
    parameters = PlantParameters(stuck_hz=channel_frequency(80) + offset)
    bench = Harness(dut, name, 80, parameters)
    await warm(bench)
    ever_locked = False
    for _ in range(0, 16 * WINDOW, 64):
        await bench.run(64)
        ever_locked |= bool(bench.status() & LOCK)
    status = bench.status()
    bench.check("never locked", not ever_locked)
    bench.check("vtune flag", status & (VTUNE_LOW | VTUNE_HIGH), f"status {status:#06x}")
    bench.finish()


@cocotb.test()
async def stuck_100khz(dut):
    await stuck_case(dut, "stuck_100khz", 100e3)


@cocotb.test()
async def stuck_1mhz(dut):
    await stuck_case(dut, "stuck_1mhz", -1e6)


# warm start, channel change, loss of lock
@cocotb.test()
async def warm_start(dut):
    bench = Harness(dut, "warm_start", 40)
    await warm(bench, lms=True, band=nearest_band(bench))
    states = set()
    for _ in range(8):
        await bench.run(16)
        states.add(state_of(bench.status()))
    bench.check("no search", SEARCH not in states, f"states {sorted(states)}")
    await settle_check(bench, 4 * WINDOW)
    bench.check("band kept", int(dut.band.value) == nearest_band(bench), f"band {int(dut.band.value)}")
    bench.finish()


@cocotb.test()
async def channel_2479_to_2480(dut):
    bench = Harness(dut, "channel_2479_to_2480", 79)
    await warm(bench, lms=True)
    await settle_check(bench, 4 * WINDOW)
    await bench.write(CHANNEL, 80)
    bench.channel = bench.plant.channel = 80
    await bench.run(WINDOW)
    await settle_check(bench, 8 * WINDOW)
    bench.check("channel", await bench.read(CHANNEL) == 80)
    bench.finish()


@cocotb.test()
async def loss_and_relock(dut):
    bench = Harness(dut, "loss_and_relock", 40)
    await warm(bench, lms=True)
    await settle_check(bench, 4 * WINDOW)

    # one divider edge lost, as from a glitch in the counters
    bench.plant.drop_edge()
    lost = await bench.wait_for(lambda status: status & LOSS and not status & LOCK, 4 * WINDOW, step=16)
    bench.check("loss of lock", lost is not None, f"after {lost} cycles")
    await settle_check(bench, 16 * WINDOW, loss_allowed=True)
    status = bench.status()
    bench.check("loss held", status & LOSS, f"status {status:#06x}")
    await bench.write(STATUS, LOSS)
    await bench.run(2)
    bench.check("loss cleared", not bench.status() & LOSS, f"status {bench.status():#06x}")
    bench.finish()


# refused writes
async def refused(bench, address, data, expected_readback, readback_mask=0xFFFF):
    before = await bench.read(address)
    await bench.write(address, data)
    await bench.run(2)
    status = bench.status()
    after = await bench.read(address)
    bench.check("refused flag", status & REFUSED, f"status {status:#06x}")
    bench.check("register kept", after & readback_mask == expected_readback & readback_mask,
                f"read {after:#06x}, before {before:#06x}")
    await bench.write(STATUS, REFUSED)
    await bench.run(2)
    bench.check("flag cleared", not bench.status() & REFUSED, f"status {bench.status():#06x}")


@cocotb.test()
async def bad_channel(dut):
    bench = Harness(dut, "bad_channel", 40)
    await warm(bench, lms=True)
    await settle_check(bench, 4 * WINDOW)
    await refused(bench, CHANNEL, 84, 40)
    await refused(bench, COUNT, 0x1234, await bench.read(COUNT), 0x03FF)
    bench.check("lock kept", locked(bench.status()) and not bench.status() & LOSS, f"status {bench.status():#06x}")
    bench.finish()


@cocotb.test()
async def gain_limit(dut):
    """A DTC_GAIN write of 16 is capped so that residue 79 asks for no more than full scale."""
    bench = Harness(dut, "gain_limit", 1)
    await warm(bench)
    await bench.run(WINDOW)
    await bench.write(DTC_GAIN, 16 * 256)
    await bench.run(2 * 80)
    gain = await bench.read(DTC_GAIN)
    bench.check("gain capped", gain == GAIN_CAP, f"read {gain}")
    bench.check("gain limit flag", bench.status() & GAIN_LIMIT, f"status {bench.status():#06x}")
    largest = max(bench.codes)
    bench.check("largest code", largest == 1023, f"{largest}")
    bench.finish()


@cocotb.test()
async def bad_band(dut):
    bench = Harness(dut, "bad_band", 40)
    await warm(bench, lms=True)
    await settle_check(bench, 4 * WINDOW)
    band = nearest_band(bench)
    await refused(bench, BAND, OVERRIDE | 16, band, 0xFF)
    bench.check("band kept", int(dut.band.value) == band, f"band {int(dut.band.value)}")
    bench.check("lock kept", locked(bench.status()) and not bench.status() & LOSS, f"status {bench.status():#06x}")
    bench.finish()


@cocotb.test()
async def write_during_search(dut):
    bench = Harness(dut, "write_during_search", 40)
    await bench.reset()
    await bench.write(CTRL, ENABLE | LMS)
    reached = await bench.wait_for(lambda status: state_of(status) == SEARCH, 1000, step=16)
    bench.check("search reached", reached is not None)
    gain = await bench.read(DTC_GAIN)
    await bench.write(CHANNEL, 1)
    await bench.write(DTC_GAIN, gain // 2)
    status = bench.status()
    bench.check("refused flag", status & REFUSED, f"status {status:#06x}")
    bench.check("still searching", state_of(status) == SEARCH, f"state {state_of(status)}")
    bench.check("channel kept", await bench.read(CHANNEL) == 40)
    bench.check("gain kept", await bench.read(DTC_GAIN) == gain)
    await settle_check(bench, COLD_LIMIT)
    bench.finish()
