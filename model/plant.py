"""Reference-cycle phase-domain plant around the logic: oscillator, dividers, DTC, PFD, pump and filter."""
from dataclasses import dataclass
import math
import random

import numpy as np


@dataclass
class PlantParameters:
    reference_hz: float = 80e6
    vdd: float = 1.8

    # oscillator
    band_top_hz: float = 2700e6          # band 0 at band_vtune
    band_step_hz: float = 24e6           # a band bit adds capacitance
    gain_hz_per_v: float = 80e6
    band_vtune: float = 0.9              # vtune of the band table
    stuck_hz: float | None = None        # oscillator frequency that ignores band and vtune

    # dividers and DTC
    divider_high_s: float = 3.3e-9       # div is high for two prescaler cycles
    dtc_base_s: float = 681e-12          # code 0
    dtc_lsb_s: float = 0.748e-12         # dtc bench, tt
    clock_tree_s: float = 0.4e-9         # PFD reference to the logic's clock pin
    divider_wire_s: float = 0.1e-9       # counters to the logic's div pin

    # PFD and arbiter
    arbiter_offset_s: float = 0.0        # skew (divider minus reference) at which sign flips
    jitter_s: float = 0.3e-12            # rms on each divider edge at the PFD
    sign_delay_s: float = 2e-9           # arbiter output after the later PFD edge
    seed: int = 1

    # pump
    pump_unit_a: float = 5e-6            # 40 units plus 3 per trim step, 260 uA at trim 4
    zero_skew_charge_c: float = 0.3e-15
    bleed_lsb_a: float = 27.0e-9         # pump bench, tt; offset binary, code 16 is zero

    # loop filter
    c1: float = 0.8e-12
    r2: float = 14e3
    c2: float = 30e-12
    r3: float = 1e3
    c3: float = 0.6e-12                  # varactors and wiring on vtune
    preset_resistance: float = 45e3      # 90 k / 90 k divider from vdd while pre is high

    # vtune window
    window_low_v: float = 0.4
    window_high_v: float = 1.4
    window_hysteresis_v: float = 0.005

    @property
    def vtune_preset(self):
        return self.vdd / 2

    def true_gain(self, frequency):
        """DTC codes per residue step that cancel r/80 of an oscillator period."""
        return 1 / (80 * frequency * self.dtc_lsb_s)

    def pump_current(self, trim):
        return self.pump_unit_a * (40 + 3 * trim)

    def band_frequency(self, band):
        return self.band_top_hz - self.band_step_hz * band

    def ratio_frequency(self, band, vtune):
        return self.band_frequency(band) + self.gain_hz_per_v * (vtune - self.band_vtune)

    def nearest_band(self, frequency):
        """Band whose frequency at band_vtune lies nearest to `frequency`."""
        return min(range(16), key=lambda band: abs(self.band_frequency(band) - frequency))


@dataclass
class Controls:
    """Logic outputs as they stand between two falling reference edges."""
    en: int = 1
    pre: int = 0
    band: int = 0
    p: int = 7
    s: int = 2
    code: int = 0
    trim: int = 4
    bleed: int = 16

    def check(self):
        ranges = {"en": 2, "pre": 2, "band": 16, "p": 16, "s": 4, "code": 1024, "trim": 8, "bleed": 32}
        for name, size in ranges.items():
            value = getattr(self, name)
            if not isinstance(value, int) or not 0 <= value < size:
                raise ValueError(f"{name} = {value!r} is not a logic level or code")
        if self.en and 4 * self.p + self.s < 12:
            raise ValueError(f"ratio {4 * self.p + self.s} is below the counters' range")


def channel_frequency(channel):
    return (2400 + channel) * 1e6


def phi1(x):
    """(e^x - 1) / x"""
    return 1.0 + x / 2 + x * x / 6 if abs(x) < 1e-6 else math.expm1(x) / x


def phi2(x):
    """(e^x - 1 - x) / x^2"""
    return 0.5 + x / 6 + x * x / 24 if abs(x) < 1e-4 else (math.expm1(x) - x) / (x * x)


class LoopFilter:
    """C1 at cp, R2 and C2 from cp, R3 to vtune loaded by C3; node voltages v = [cp, c2, vtune].

    While pre is high the preset divider adds its Thevenin conductance from vtune to vdd/2.
    Both networks are stepped exactly in their modes for a constant pump current, so a step may
    be as long as a reference cycle.
    """

    def __init__(self, parameters, voltage):
        c1, r2, c2, r3, c3 = (parameters.c1, parameters.r2, parameters.c2, parameters.r3, parameters.c3)
        resistance = parameters.preset_resistance
        if not (isinstance(resistance, (int, float)) and math.isfinite(resistance) and resistance > 0):
            raise ValueError(f"preset resistance {resistance!r} is not a positive value")
        a = np.array([[-(1 / r2 + 1 / r3) / c1, 1 / (r2 * c1), 1 / (r3 * c1)],
                      [1 / (r2 * c2), -1 / (r2 * c2), 0.0],
                      [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
        preset = a.copy()
        preset[2, 2] -= 1 / (resistance * c3)
        self.networks = {False: self.decompose(a, c1, [0.0, 0.0, 0.0]),
                         True: self.decompose(preset, c1, [0.0, 0.0, parameters.vtune_preset / (resistance * c3)])}
        self.c1 = c1
        self.vdd = parameters.vdd
        self.v = [voltage] * 3

    @staticmethod
    def decompose(a, c1, source):
        """Modes of one network, with each mode's drive per ampere of pump and its constant drive."""
        eigenvalues, modes = np.linalg.eig(a)
        inverse = np.linalg.inv(modes).real
        return ([float(value) for value in eigenvalues.real], modes.real.tolist(), inverse.tolist(),
                [row[0] / c1 for row in inverse], [float(row @ source) for row in inverse])

    def advance(self, h, current, preset=False):
        """Step h seconds at a constant pump current; returns the integral of vtune over the step."""
        eigenvalues, modes, inverse, inputs, sources = self.networks[bool(preset)]
        next_modal = []
        integral = 0.0
        for mode in range(3):
            x = eigenvalues[mode] * h
            row = inverse[mode]
            modal = row[0] * self.v[0] + row[1] * self.v[1] + row[2] * self.v[2]
            forced = inputs[mode] * current + sources[mode]
            one = phi1(x)
            next_modal.append(math.exp(x) * modal + h * one * forced)
            integral += modes[2][mode] * (h * one * modal + h * h * phi2(x) * forced)
        self.v = [min(max(sum(row[mode] * next_modal[mode] for mode in range(3)), 0.0), self.vdd)
                  for row in modes]

        # The pump saturates at the rails, which the linear network does not know.
        return min(max(integral, 0.0), self.vdd * h)

    def inject(self, charge):
        self.v[0] = min(max(self.v[0] + charge / self.c1, 0.0), self.vdd)

    def start_at(self, voltage):
        """Every node at one voltage, as after a long rest."""
        self.v = [voltage] * 3

    @property
    def vtune(self):
        return self.v[2]


@dataclass
class CycleRecord:
    time: float
    vtune: float
    frequency: float
    skew: float | None
    sign: int
    edges: int


class Plant:
    """Steps the loop between falling reference edges and gives the events the logic sees.

    Times are in seconds at the logic's clock pin. Each window starts at a falling edge, and the
    reference reaches the PFD clock_tree_s before the rising edge half a period later.
    """

    def __init__(self, parameters=None, channel=40):
        self.parameters = parameters or PlantParameters()
        self.channel = channel
        self.random = random.Random(self.parameters.seed)
        self.filter = LoopFilter(self.parameters, self.parameters.vtune_preset)
        self.phase = 0.0                 # oscillator cycles
        self.next_edge_phase = 30.0      # phase of the next divider edge
        self.last_ratio = 30
        self.pending = []                # DTC output edges still to reach the PFD
        self.pfd_state = 0
        self.up_time = None
        self.down_time = None
        self.sign = 0
        self.low = 0
        self.high = 0
        self.running = False
        self.records = []

    # oscillator
    def frequency(self, band, vtune):
        parameters = self.parameters
        if parameters.stuck_hz is not None:
            return parameters.stuck_hz
        return parameters.ratio_frequency(band, vtune)

    def phase_step(self, band, h, current, preset):
        """Advance filter and phase by h; returns the phase advance."""
        parameters = self.parameters
        integral = self.filter.advance(h, current, preset)
        if parameters.stuck_hz is not None:
            return parameters.stuck_hz * h
        return (parameters.band_frequency(band) * h
                + parameters.gain_hz_per_v * (integral - parameters.band_vtune * h))

    # PFD
    def pfd_edge(self, kind, time, events):
        """Tri-state PFD and arbiter; the pair's skew sets sign and brings the zero-skew charge."""
        parameters = self.parameters
        if kind == "ref":
            self.up_time = time
            self.pfd_state = min(self.pfd_state + 1, 1)
        else:
            self.down_time = time
            self.pfd_state = max(self.pfd_state - 1, -1)
        if self.pfd_state != 0 or self.up_time is None or self.down_time is None:
            return None
        skew = self.down_time - self.up_time
        self.up_time = self.down_time = None
        sign = int(skew > parameters.arbiter_offset_s)
        if sign != self.sign:
            self.sign = sign
            events.append((time + parameters.sign_delay_s, "sign", sign))
        self.filter.inject(parameters.zero_skew_charge_c)
        return skew

    def window(self, start, controls):
        """Run from the falling edge at `start` to the next one with the given controls.

        Returns the events (time, signal, value) for div, sign, vtune_low and vtune_high.
        """
        parameters = self.parameters
        period = 1 / parameters.reference_hz
        end = start + period
        reference = start + period / 2 - parameters.clock_tree_s
        events = []
        skews = []
        edges = 0
        start_phase = self.phase

        controls.check()
        preset = bool(controls.pre)
        if preset or not controls.en:
            self.pfd_state = 0
            self.up_time = self.down_time = None

        if not controls.en:
            # The bias is off, so neither pump nor bleed drives cp, but pre still closes the preset.
            self.running = False
            self.pending.clear()
            self.filter.advance(period, 0.0, preset)
            self.set_flags(reference + 3.1e-9, 0, 0, events)
            self.records.append(CycleRecord(start, self.filter.vtune, 0.0, None, self.sign, 0))
            return events

        if not self.running:
            self.running = True
            self.next_edge_phase = self.phase + 4 * controls.p + controls.s

        # The bleed DAC is not gated by pre, so while presetting it pulls vtune off vdd/2 by its
        # current into 45 kohm. The held PFD keeps the pump itself on dump.
        icp = parameters.pump_current(controls.trim)
        bleed = (controls.bleed - 16) * parameters.bleed_lsb_a

        time = start
        reference_done = False
        while True:
            known = [end]
            if not reference_done:
                known.append(reference)
            known.extend(edge for edge in self.pending if edge < end)
            horizon = min(known)
            current = icp * self.pfd_state + bleed

            # divider edge before the next known event
            saved = self.filter.v
            advance = self.phase_step(controls.band, horizon - time, current, preset)
            if self.phase + advance >= self.next_edge_phase:
                # one Newton step from the mean rate places the edge well inside a femtosecond
                self.filter.v = saved
                needed = self.next_edge_phase - self.phase
                h = (horizon - time) * needed / advance
                reached = self.phase_step(controls.band, h, current, preset)
                rate = self.frequency(controls.band, self.filter.vtune)
                self.filter.v = saved
                h = min(max(h + (needed - reached) / rate, 0.0), horizon - time)
                self.phase += self.phase_step(controls.band, h, current, preset)
                time += h
                self.phase = self.next_edge_phase
                self.last_ratio = 4 * controls.p + controls.s
                self.next_edge_phase += self.last_ratio
                edges += 1
                arrival = time + parameters.divider_wire_s
                events.append((arrival, "div", 1))
                events.append((arrival + parameters.divider_high_s, "div", 0))
                delay = parameters.dtc_base_s + controls.code * parameters.dtc_lsb_s
                self.pending.append(time + delay + parameters.jitter_s * self.random.gauss(0.0, 1.0))
                continue

            self.phase += advance
            time = horizon
            if time >= end:
                break

            # held PFD: the edges still arrive but set nothing, and the arbiter keeps its sign
            if not reference_done and time == reference:
                reference_done = True
                kind = "ref"
            else:
                self.pending.remove(time)
                kind = "div"
            skew = None if preset else self.pfd_edge(kind, time, events)
            if skew is not None:
                skews.append(skew)

        self.compare(reference + 3.1e-9, events)

        frequency = (self.phase - start_phase) / period
        self.records.append(CycleRecord(start, self.filter.vtune, frequency, skews[-1] if skews else None, self.sign, edges))
        events.sort()
        return events

    def compare(self, time, events):
        """vtune_window's two comparators, each with its hysteresis; only en gates them."""
        parameters = self.parameters
        vtune = self.filter.vtune
        half = parameters.window_hysteresis_v / 2
        low = int(vtune < parameters.window_low_v - half or (self.low and vtune < parameters.window_low_v + half))
        high = int(vtune > parameters.window_high_v + half
                   or (self.high and vtune > parameters.window_high_v - half))
        self.set_flags(time, low, high, events)

    def set_flags(self, time, low, high, events):
        if low != self.low:
            self.low = low
            events.append((time, "vtune_low", low))
        if high != self.high:
            self.high = high
            events.append((time, "vtune_high", high))

    def drop_edge(self):
        """Lose the next divider edge, as a glitch in the counters would."""
        self.next_edge_phase += self.last_ratio

    # observations for the checks
    def mean_frequency(self, cycles):
        recent = self.records[-cycles:]
        return sum(record.frequency for record in recent) / len(recent)

    def frequency_error(self, cycles=256):
        return self.mean_frequency(cycles) - channel_frequency(self.channel)

    def sign_mean(self, cycles=256):
        recent = self.records[-cycles:]
        return sum(record.sign for record in recent) / len(recent)

    def skews(self, cycles):
        return [record.skew for record in self.records[-cycles:] if record.skew is not None]
