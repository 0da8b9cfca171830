# ============================================================================
# slice.py   the slice as the logic's testbench sees it
# ============================================================================
import bisect
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from elbrx import mismatch, transmitter
from elbrx.model import eye, frontend, params as parameter_set, slicer, squelch
from elbrx.model.line import Line

LATENCY     = 2             # CK2G cycles from the cycle that samples a symbol to the cycle that presents it
CK2G_PERIOD = 500e-12
SLOTS       = 8             # symbols a CK2G cycle, even slots phase 0
TONE        = 4e9
NOISE_BLOCK = 4096          # cycles of noise drawn at once
STATES_KEPT = 4096          # control settings remembered before the memory is cleared
DRIVES_KEPT = 96            # latest cycles remembered for levels_mv, more than a caller runs ahead
CHUNK       = 32            # cycles decided at once while the controls hold, on a line without bursts or power-up
GATE_FINE   = 16            # gate waveform samples a symbol


class SliceError(ValueError):
    pass


@dataclass
class Controls:
    thr_code:   list = field(default_factory=lambda: [0] * 8)
    fe_trim:    int = 0
    sq_trim:    int = 32
    sq_ref:     int = 2
    cal_slc:    bool = False
    cal_fe:     bool = False
    cal_sq:     bool = False
    ctle_peak:  int = frontend.pair_codes(frontend.LANE_PEAK)[0]
    ctle2_peak: int = frontend.pair_codes(frontend.LANE_PEAK)[1]

    def key(self):
        return (tuple(self.thr_code), self.fe_trim, self.sq_trim, self.sq_ref,
                bool(self.cal_slc), bool(self.cal_fe), bool(self.cal_sq), self.ctle_peak, self.ctle2_peak)


def _checked_key(key):
    codes, fe_trim, sq_trim, sq_ref, _, _, _, peak, peak2 = key
    if len(codes) != 8 or not all(isinstance(code, (int, np.integer)) and slicer.CODE_MIN <= code <= slicer.CODE_MAX
                                   for code in codes):
        raise SliceError(f"thr_code must be eight integers from -256 to 255, not {codes!r}")
    for name, value, top in (("fe_trim", fe_trim, 2 * frontend.TRIM_SIGN - 1), ("sq_trim", sq_trim, 63),
                             ("sq_ref", sq_ref, 3), ("ctle_peak", peak, frontend.CODES - 1),
                             ("ctle2_peak", peak2, frontend.CODES - 1)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or not 0 <= value <= top:
            raise SliceError(f"{name} must be an integer from 0 to {top}, not {value!r}")
    return key


def runs_of_state(cycles):
    """(first, end, state) of each run of consecutive (start, state) cycles that share one state object."""
    row = 0
    while row < len(cycles):
        state = cycles[row][1]
        end = row + 1
        while end < len(cycles) and cycles[end][1] is state:
            end += 1
        yield row, end, state
        row = end


class SliceModel:
    def __init__(self, params, offsets, line, noise_seed=1):
        parameter_set.check(params)
        if not isinstance(line, Line):
            raise SliceError(f"line must be an elbrx.model.line.Line, not {type(line).__name__}")
        try:
            self.offsets = {pair: float(offsets[pair]) for pair in mismatch.PAIRS}
        except (KeyError, TypeError, ValueError) as error:
            raise SliceError(f"offsets lack a usable entry: {error}") from None
        if not all(math.isfinite(value) and abs(value) < 1.0 for value in self.offsets.values()):
            raise SliceError("every offset must be a finite voltage under 1 V")
        self.line = line
        self.params = params
        self.ui = params["channel"]["ui_s"]

        # front end
        table = params["frontend"]
        self._table_in = np.asarray(table["compression_in_mv"], dtype=float)
        self._table_out = np.asarray(table["compression_out_mv"], dtype=float)
        self._input_offset = frontend.input_offset_mv(self.offsets, table["ctle_offset_gain"],
                                                      table["ctle2_offset_gain"], table["cml_offset_gain"])
        self._trim = [frontend.trim_mv(word, table["trim_magnitude"], table["trim_positive_mv"],
                                       table["trim_negative_mv"]) for word in range(2 * frontend.TRIM_SIGN)]
        self._fe_noise = [float(value) for value in table["pair_noise_mv"]]
        self._cal_offset = float(table["cal_offset_mv"])
        self._cm = (table["power_up_start_v"], table["power_up_final_v"], table["power_up_tau_s"])
        self._cm_table = tuple(np.asarray(table[key], dtype=float) for key in ("cm_v", "cm_gain", "cm_offset_mv"))

        # pulses
        pulses = params["pulse"]
        self.sample = float(pulses["sample_s"])
        self.pin_delay = float(pulses["pin_delay_s"])
        self._pulses = {(pair, shunted): eye.stored_pulse(params, f"{'shunt' if shunted else 'peak'}{pair}")
                        for pair in range(frontend.PAIRS) for shunted in (False, True)}
        self._tone = (pulses["tone_gain"], pulses["tone_phase"])
        self._emf = np.asarray(self.line.levels) * params["channel"]["outer_emf_v"] * self.line.gain
        self._symbols = transmitter.pattern(self.line.seed)
        self._linear = {}

        # slicers
        table = params["slicer"]
        every = np.arange(slicer.CODE_MIN, slicer.CODE_MAX + 1)
        self._code_mv = slicer.threshold_mv(every, table["codes"], table["threshold_mv"])
        self._slicer_offset = np.array([slicer.offset_mv(self.offsets, index, table["offset_gain"],
                                                             table["aux_offset_gain"])
                                        for index in range(8)])
        self._slicer_noise = float(table["noise_mv"])

        # squelch
        table = params["squelch"]
        self._gate = np.asarray(table["gate_v"], dtype=float)
        self._z = [np.asarray(table[f"z_ref{ref}"], dtype=float) for ref in range(4)]
        self._cm_z = [np.asarray(table[f"cm_z_ref{ref}"], dtype=float) for ref in range(4)]
        self._squelch_cm = np.asarray(table["cm_v"], dtype=float)
        self._trim_codes = np.asarray(table["trim_codes"], dtype=float)
        self._trim_z = np.asarray(table["trim_z_v"], dtype=float)
        self._middle = table["middle_code"]
        self._cal_lift = table["cal_z_v"] - float(np.interp(0.0, self._gate, self._z[0]))
        self._comparator = table["comparator_v"] + self.offsets["squelch_cmp"]
        self._pair_offsets = (self.offsets["squelch_rect"], self.offsets["squelch_rep"])
        self._tau = float(table["tau_s"])
        self._burst_ppd = 2 * self.line.swing_vppd * pulses["pin_tone_gain"]
        self._gate_gain = float(pulses["gate_tone_gain"])
        self._inputs = {}
        self._squelch_state = None

        # running state
        self._states = {}
        self._steady_volts = {}
        self._history = deque()
        self._rng = np.random.default_rng(noise_seed)
        self._noise = None
        self._drawn = NOISE_BLOCK
        self._blocks = 0                # noise blocks drawn, and the generator's state before the last
        self._before_block = None
        self._last = (0.0, None)
        self._chunk = None
        self._driven = deque(maxlen=DRIVES_KEPT)
        self._fast = not line.bursts and line.power_up is None
        self._edges = [edge + self.pin_delay for edge in line.edges()]
        self._burst_start = np.array([start for start, _ in line.bursts], dtype=float)
        self._burst_stop = np.array([stop for _, stop in line.bursts], dtype=float)

    # ------------------------------------------------------------------------
    # Controls
    # ------------------------------------------------------------------------

    def _state(self, controls):
        key = controls.key()
        state = self._states.get(key)
        if state is None:
            if len(self._states) >= STATES_KEPT:
                self._states.clear()
            codes, fe_trim, sq_trim, sq_ref, cal_slc, cal_fe, cal_sq, ctle_peak, ctle2_peak = _checked_key(key)
            peak = frontend.pair_index(ctle_peak, ctle2_peak)
            thresholds = self._code_mv[np.asarray(codes) - slicer.CODE_MIN] + self._slicer_offset
            slots = np.vstack([thresholds[4 * (slot % 2):4 * (slot % 2) + 4] for slot in range(SLOTS)])
            state = {"key": key, "slots": slots, "trim": self._trim[fe_trim], "peak": peak,
                     "noise": None if cal_slc else peak, "cal_slc": cal_slc,
                     "cal_fe": cal_fe, "cal_sq": cal_sq, "sq_ref": sq_ref, "signal": (peak, cal_fe, fe_trim, cal_slc),
                     "sq_trim": squelch.trim_shift(sq_trim, self._trim_codes, self._trim_z, self._middle)}
            self._states[key] = state
        return state

    # ------------------------------------------------------------------------
    # Signal at the slicer inputs
    # ------------------------------------------------------------------------

    def _linear_symbols(self, peak, shunted):
        """Linear output in mV of each data symbol: the start of the data, then one period of the pattern."""
        key = (peak, shunted)
        if key not in self._linear:
            cursors, main = self._pulses[key].cursors(self.sample, self.ui)
            after = cursors.size - main
            period = self._symbols.size
            count = main + after + period + 1
            emf = self._emf[self._symbols[np.arange(count) % period]]
            linear = 1e3 * np.convolve(emf, cursors)[:main + count]
            head = linear[:main + after]
            periodic = np.empty(period)
            periodic[np.arange(after, after + period) % period] = linear[main + after:main + after + period]
            self._linear[key] = (head, periodic, main, after)
        return self._linear[key]

    def _linear_at(self, times, peak, shunted):
        """Linear output in mV at sampling instants (s), an array of any shape."""
        line = self.line
        values = np.zeros(np.shape(times))
        far = times - self.sample
        if line.data_start is not None:
            head, periodic, before, after = self._linear_symbols(peak, shunted)
            index = np.rint((far - line.data_start) / self.ui).astype(int)
            early = (index >= -before) & (index < after)
            late = index >= after
            values[early] = head[index[early] + before]
            values[late] = periodic[index[late] % periodic.size]
        if line.bursts:
            gain, phase = self._tone
            amplitude = 1e3 * line.swing_vppd * gain
            if shunted:
                amplitude *= self.params["pulse"]["leakage"]
            burst = np.searchsorted(self._burst_start, far, side="right") - 1
            inside = burst >= 0
            inside[inside] = far[inside] < self._burst_stop[burst[inside]]
            if inside.any():
                # math.sin on each, as numpy's sine need not round alike
                angles = 2 * math.pi * TONE * (times[inside] - self._burst_start[burst[inside]]) + phase
                values[inside] = [amplitude * math.sin(angle) for angle in angles.tolist()]
        return values

    def _common_mode(self, time):
        start, final, tau = self._cm
        return frontend.pin_common_mode(time, self.line.power_up, start, final, tau)

    def _compressed(self, linear, state, time=None):
        """Slicer voltage in mV from linear output: input offset, pins' common mode, compression, trim.

        time (s) is one instant for the whole of linear, or one for each of its rows.
        """
        linear = linear + self._input_offset
        added = 0.0
        if self.line.power_up is not None and time is not None:
            if np.ndim(time):
                effects = [frontend.common_mode_effect(self._common_mode(float(instant)), *self._cm_table)
                           for instant in time]
                gain = np.array([effect[0] for effect in effects])[:, None]
                added = np.array([effect[1] for effect in effects])[:, None]
            else:
                gain, added = frontend.common_mode_effect(self._common_mode(time), *self._cm_table)
            linear = linear * gain
        return np.interp(linear, self._table_in, self._table_out) + added + state["trim"]

    def _slicer_mv(self, times, state):
        """Noise-free differential voltage in mV at the slicer inputs at each instant.

        times is one cycle's instants, or one cycle a row; each cycle's pins'
        common mode is taken at its first instant.
        """
        if state["cal_slc"]:
            return np.full(np.shape(times), self._cal_offset)
        first = times[:, 0] if np.ndim(times) > 1 else float(times[0])
        return self._compressed(self._linear_at(times, state["peak"], state["cal_fe"]), state, first)

    # ------------------------------------------------------------------------
    # Clocks of the logic
    # ------------------------------------------------------------------------

    def _block(self, key):
        """The drawn block's noise for a state's noise key: the slicers' alone (None) or with a pair's front end."""
        scaled = self._noise["scaled"]
        if key not in scaled:
            scaled[key] = self._noise["own"] + self._fe_noise[key] * self._noise["unit"]
        return scaled[key]

    def _draw(self, key):
        """Decision noise of the eight slots and four slicers; the front end's is shared by a slot's slicers."""
        if self._drawn >= NOISE_BLOCK:
            self._before_block = self._rng.bit_generator.state
            self._blocks += 1
            drawn = self._rng.standard_normal((NOISE_BLOCK, SLOTS, 5))
            own = self._slicer_noise * drawn[:, :, 1:]
            self._noise = {"own": own, "unit": drawn[:, :, :1], "scaled": {None: own}}
            self._drawn = 0
        noise = self._block(key)[self._drawn]
        self._drawn += 1
        return noise

    def _draws(self, keys):
        """_draw() for each noise key in turn, one row a cycle, in one slice where it can."""
        first = self._drawn
        if first + len(keys) <= NOISE_BLOCK and all(key == keys[0] for key in keys):
            self._drawn += len(keys)
            return self._block(keys[0])[first:first + len(keys)]
        return np.stack([self._draw(key) for key in keys])

    def _steady_cache(self, state):
        """(head, periodic, before, after) of slicer voltages on a line without bursts or power-up.

        periodic holds two periods of the pattern; on an idle line or with the
        slicer inputs shunted it is None and head is the one cycle's voltages.
        """
        cached = self._steady_volts.get(state["signal"])
        if cached is None:
            if self.line.data_start is None or state["cal_slc"]:
                cached = (self._slicer_mv(np.zeros(1), state)[0] * np.ones(SLOTS), None, 0, 0)
            else:
                head, periodic, before, after = self._linear_symbols(state["peak"], state["cal_fe"])
                volts = [self._compressed(values, state) for values in (head, np.tile(periodic, 2))]
                cached = (volts[0], volts[1], before, after)
            self._steady_volts[state["signal"]] = cached
        return cached

    def _first_symbol(self, start):
        return int(round((start - self.sample - self.line.data_start) / self.ui))

    def _steady(self, start, state):
        """Slicer voltages of a cycle on a line without bursts or power-up, from arrays made once a state."""
        head, periodic, before, after = self._steady_cache(state)
        if periodic is None:
            return head
        first = self._first_symbol(start)
        if first >= after:
            first %= self._symbols.size
            return periodic[first:first + SLOTS]
        return self._slicer_mv(start + self.ui * np.arange(SLOTS), state)

    def _chunked(self, starts, state):
        """Words of cycles with one state on a line without bursts or power-up, or None where it cannot.

        While the controls hold, the next CHUNK cycles are decided in one step
        on the assumption that they follow one another, and each is handed out
        only once its own start and noise row prove that assumption. Noise is
        consumed only as words are handed out, so the draws are those of one
        cycle at a time.
        """
        head, periodic, before, after = self._steady_cache(state)
        if periodic is None:
            firsts = [0] * len(starts)
        else:
            firsts = [self._first_symbol(start) for start in starts]
            if firsts[0] < after:
                return None
        stride = 0 if periodic is None else SLOTS
        chunk = self._chunk
        if (chunk is None or chunk["state"] is not state or chunk["block"] is not self._noise
                or chunk["row"] + chunk["used"] != self._drawn
                or chunk["first"] + stride * chunk["used"] != firsts[0]
                or chunk["used"] + len(starts) > len(chunk["words"])):
            if self._drawn >= NOISE_BLOCK:
                self._draw(state["noise"])
                self._drawn -= 1
            count = min(CHUNK, NOISE_BLOCK - self._drawn)
            if count < len(starts):
                return None
            if periodic is None:
                volts = np.broadcast_to(head, (count, SLOTS))
            else:
                index = (firsts[0] + SLOTS * np.arange(count)) % self._symbols.size
                volts = periodic[index[:, None] + np.arange(SLOTS)]
            noise = self._block(state["noise"])[self._drawn:self._drawn + count]
            above = volts[:, :, None] + noise > state["slots"]
            words = [(mid, low & ~high, error) for low, mid, high, error
                     in np.packbits(above, axis=1, bitorder="little")[:, 0].tolist()]
            chunk = self._chunk = {"state": state, "block": self._noise, "row": self._drawn, "first": firsts[0],
                                   "used": 0, "words": words}
        if any(first != firsts[0] + stride * index for index, first in enumerate(firsts)):
            return None
        used = chunk["used"]
        chunk["used"] = used + len(starts)
        self._drawn += len(starts)
        return chunk["words"][used:used + len(starts)]

    def _words(self, cycles):
        """(d_msb, d_lsb, d_err) of each (start, state) in cycles, drawing their noise in turn."""
        if self._fast:
            words = []
            for row, end, state in runs_of_state(cycles):
                found = self._chunked([start for start, _ in cycles[row:end]], state)
                if found is None:
                    found = self._decided(cycles[row:end])
                words += found
            return words
        return self._decided(cycles)

    def _decided(self, cycles):
        """_words() one cycle a row, for any line."""
        count = len(cycles)
        volts = np.empty((count, SLOTS))
        noise = self._draws([state["noise"] for _, state in cycles])
        if self._fast:
            for row, (start, state) in enumerate(cycles):
                volts[row] = self._steady(start, state)
        else:
            # a run of cycles with one state in one step
            for row, end, state in runs_of_state(cycles):
                starts = np.array([start for start, _ in cycles[row:end]])
                volts[row:end] = self._slicer_mv(starts[:, None] + self.ui * np.arange(SLOTS), state)
        slots = cycles[0][1]["slots"]
        if any(state["slots"] is not slots for _, state in cycles):
            slots = np.stack([state["slots"] for _, state in cycles])
        above = volts[:, :, None] + noise > slots
        words = []
        for low, mid, high, error in np.packbits(above, axis=1, bitorder="little")[:, 0].tolist():
            # lsb is low and not high, as the decoder forms it; xor would differ only on a bubble
            words.append((mid, low & ~high, error))
        return words

    def ck2g(self, time, controls):
        """(d_msb, d_lsb, d_err) for the CK2G cycle that starts at time.

        They hold the eight symbols sampled LATENCY cycles earlier, decided with
        the controls that were driven then.
        """
        return self.ck2g_cycles([time], controls)[0]

    def ck2g_cycles(self, times, controls):
        """ck2g() for cycles starting at each of times in turn, all driven with the same controls."""
        state = self._state(controls)
        cycles = []
        for time in times:
            self._history.append((time, state))
            if len(self._history) > LATENCY:
                cycles.append(self._history.popleft())
            else:
                cycles.append((time - LATENCY * CK2G_PERIOD, state))
            self._driven.append((time, state))
        self._last = self._driven[-1]
        return self._words(cycles)

    def checkpoint(self):
        """The model's running state, for restore() after a caller has run it ahead on a guess."""
        chunk = self._chunk
        return (tuple(self._history), tuple(self._driven), self._last, self._drawn, self._noise, self._blocks,
                self._before_block, self._squelch_state, chunk, chunk and chunk["used"])

    def restore(self, token):
        """Back to a checkpoint, as if no call had been made since it.

        Noise blocks are drawn every NOISE_BLOCK cycles, far more than a
        caller runs ahead, so at most one block has been drawn since.
        """
        history, driven, self._last, self._drawn, noise, blocks, before, self._squelch_state, chunk, used = token
        if blocks != self._blocks:
            if blocks != self._blocks - 1:
                raise SliceError("more than one noise block was drawn since the checkpoint")
            self._rng.bit_generator.state = self._before_block
            self._noise, self._blocks, self._before_block = noise, blocks, before
        self._history = deque(history)
        self._driven = deque(driven, maxlen=DRIVES_KEPT)
        self._chunk = chunk
        if chunk:
            chunk["used"] = used

    # ------------------------------------------------------------------------
    # Squelch
    # ------------------------------------------------------------------------

    def _gate_samples(self):
        """Voltage at the rectifier gates over one period of the data, fine enough for its mean."""
        pulse = eye.stored_pulse(self.params, "gate")
        period = self._symbols.size
        repeats = int(np.ceil(pulse.stop / (period * self.ui))) + 1
        emf = self._emf[self._symbols[np.arange(repeats * period) % period]]
        launch = self.ui * np.arange(emf.size)
        time, volts = eye.linear_waveform(pulse, emf, launch, fine=GATE_FINE, stop=launch[-1])
        last = time >= launch[-1] - period * self.ui
        return volts[last]

    def _input(self, ref, kind, cal):
        key = (ref, kind, cal)
        if key not in self._inputs:
            if cal or kind == "quiet":
                samples = [0.0]
            elif kind == "tone":
                samples = squelch.tone_samples(self._burst_ppd, self._gate_gain)
            else:
                samples = self._gate_samples()
            value = squelch.swapped(self._gate, self._z[ref], self._z[0], samples, self._pair_offsets)
            self._inputs[key] = value + (self._cal_lift if cal else 0.0)
        return self._inputs[key]

    def _squelch_target(self, time, state):
        ref, cal = state["sq_ref"], state["cal_sq"]
        if cal:
            kind = "quiet"
        else:
            far = time - self.pin_delay
            if self.line.burst_at(far) is not None:
                kind = "tone"
            elif self.line.data_start is not None and far >= self.line.data_start:
                kind = "data"
            else:
                kind = "quiet"
        value = self._input(ref, kind, cal) + state["sq_trim"]
        if not cal and self.line.power_up is not None:
            common = self._common_mode(time)
            value += (np.interp(common, self._squelch_cm, self._cm_z[ref])
                      - np.interp(self._cm[1], self._squelch_cm, self._cm_z[ref]))
        return float(value)

    def ckw(self, time, controls):
        """sq_active for the CKW edge at time."""
        state = self._state(controls)
        if self._squelch_state is None:
            value = self._squelch_target(time, state)
        else:
            then, value = self._squelch_state
            if time < then:
                raise SliceError(f"CKW edge at {time:.4g} s comes before the last one at {then:.4g} s")
            inside = self._edges[bisect.bisect_right(self._edges, then):bisect.bisect_left(self._edges, time)]
            points = [then] + inside + [time]
            for begin, end in zip(points[:-1], points[1:]):
                target = self._squelch_target((begin + end) / 2, state)
                value = squelch.settle(value, target, end - begin, self._tau)
        self._squelch_state = (time, value)
        return int(value - self._comparator > 0)

    # ------------------------------------------------------------------------
    # Reference values for the testbench
    # ------------------------------------------------------------------------

    def levels_mv(self, phase, until=None):
        """Noise-free mean of each level at the slicer inputs for a phase, with the controls last driven.

        until (s) takes the latest cycle that starts no later, for a caller
        that has run the model a few cycles ahead of its own time. Both phases
        see the same pattern, because its period of 127 symbols is odd.
        """
        if phase not in (0, 1):
            raise SliceError(f"phase must be 0 or 1, not {phase!r}")
        time, state = self._last
        if until is not None:
            earlier = [drive for drive in self._driven if drive[0] <= until]
            if not earlier:
                raise SliceError(f"no cycle of the last {len(self._driven)} starts by {until:.4g} s")
            time, state = earlier[-1]
        state = state or self._state(Controls())
        _, periodic, _, _ = self._linear_symbols(state["peak"], False)
        volts = self._compressed(periodic, state, time)
        return [float(np.mean(volts[self._symbols == level])) for level in range(4)]

    def threshold_mv(self, index, code):
        """Threshold of slicer index at code, its offset included, in mV at the slicer input."""
        if not isinstance(index, (int, np.integer)) or not 0 <= index < 8:
            raise SliceError(f"slicer index {index!r} is outside 0..7")
        if not isinstance(code, (int, np.integer)) or not slicer.CODE_MIN <= code <= slicer.CODE_MAX:
            raise SliceError(f"slicer code {code!r} is outside -256..255")
        return float(self._code_mv[code - slicer.CODE_MIN] + self._slicer_offset[index])
