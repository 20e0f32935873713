"""Measurements on simulated waveforms: PRBS compare, eye, launch window, energy."""

import numpy as np


class MeasurementError(ValueError):
    pass


def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit first."""
    if n <= 0:
        raise MeasurementError("prbs7 needs a positive length")
    state = seed & 0x7F
    if state == 0:
        raise MeasurementError("prbs7 seed must not be zero")
    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[k] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("waveform time is not monotonic")
    return t, v


def sample(t, v, times):
    t, v = _check_waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("sampling instants fall outside the waveform")
    return np.interp(times, t, v)


def align(received, sent, max_lag):
    """Best latency of received against sent: (errors, compared, lag).

    received[k] is compared with sent[k + lag] for lag from -max_lag to max_lag,
    wherever both exist and at least half of received is covered. The lag with the
    lowest error rate wins, so an inverted or scrambled stream shows up as errors.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if received.size == 0 or sent.size == 0:
        raise MeasurementError("nothing to compare")
    best = None
    for lag in range(-max_lag, max_lag + 1):
        first = max(0, -lag)
        last = min(received.size, sent.size - lag)
        count = last - first
        if count <= 0 or 2 * count < received.size:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + lag:last + lag]))
        key = (errors / count, -count)
        if best is None or key < best[0]:
            best = (key, errors, count, lag)
    if best is None:
        raise MeasurementError("no lag leaves enough bits to compare")
    return best[1:]


def _labelled(values, sent, lag):
    first = max(0, -lag)
    last = min(values.size, sent.size - lag)
    return values[first:last], sent[first + lag:last + lag]


def eye(t, v, ui, t_first, n_bits, sent, max_lag, phases=64):
    """Labelled eye of a differential waveform.

    The waveform is sampled once per UI from t_first at each of `phases` phases.
    At each phase the samples are aligned to the sent bits, and the inner opening
    (lowest labelled one less highest labelled zero) is taken. Returns a dict with
    the height (V, best phase), the width (UI, share of phases that are open), the
    centre phase (s, middle of the open run) and the errors and bits at the centre.
    """
    t, v = _check_waveform(t, v)
    if ui <= 0 or n_bits <= 0:
        raise MeasurementError("eye needs a positive UI and bit count")
    sent = np.asarray(sent, dtype=np.int8)
    grid = (np.arange(phases) + 0.5) / phases * ui
    openings = np.empty(phases)
    for index, phase in enumerate(grid):
        values = sample(t, v, t_first + phase + ui * np.arange(n_bits))
        errors, count, lag = align((values > 0).astype(np.int8), sent, max_lag)
        chosen, labels = _labelled(values, sent, lag)
        ones, zeros = chosen[labels == 1], chosen[labels == 0]
        if ones.size == 0 or zeros.size == 0:
            raise MeasurementError("eye needs both ones and zeros")
        openings[index] = ones.min() - zeros.max()
    is_open = openings > 0
    width = is_open.sum() / phases
    if not is_open.any():
        centre = grid[int(np.argmax(openings))]
    else:
        # longest circular run of open phases, centred
        doubled = np.concatenate([is_open, is_open])
        best_start, best_length, start = 0, 0, None
        for index, flag in enumerate(doubled):
            if flag and start is None:
                start = index
            if (not flag or index == doubled.size - 1) and start is not None:
                end = index if not flag else index + 1
                length = min(end - start, phases)
                if length > best_length:
                    best_start, best_length = start, length
                start = None
        middle = best_start + (best_length - 1) / 2
        centre = (middle % phases + 0.5) / phases * ui
    values = sample(t, v, t_first + centre + ui * np.arange(n_bits))
    errors, count, lag = align((values > 0).astype(np.int8), sent, max_lag)
    return {
        "height": float(openings.max()),
        "width": float(width),
        "centre": float(centre),
        "errors": errors,
        "bits": count,
        "lag": lag,
        "openings": openings,
    }


def crossings(t, v, level=0.0, direction=0):
    """Interpolated times where v crosses level (+1 rising, -1 falling, 0 both)."""
    t, v = _check_waveform(t, v)
    d = v - level
    index = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) | (d[:-1] >= 0) & (d[1:] < 0))[0]
    rising = d[index + 1] > d[index]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    fraction = -d[index] / (d[index + 1] - d[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_times(t, v, low_share=0.2, high_share=0.8):
    """20-80% time of every zero crossing, from the waveform's own levels.

    An edge counts only where the waveform passes both levels between the
    neighbouring crossings; a pulse that never settles gives NaN, not a long span.
    """
    t, v = _check_waveform(t, v)
    high, low = np.percentile(v, 95), np.percentile(v, 5)
    if high <= low:
        raise MeasurementError("waveform has no swing")
    lower = low + low_share * (high - low)
    upper = low + high_share * (high - low)
    middle = crossings(t, v, 0.5 * (high + low))
    levels = [crossings(t, v, lower), crossings(t, v, upper)]
    result = []
    for index, time in enumerate(middle):
        start = middle[index - 1] if index > 0 else t[0]
        stop = middle[index + 1] if index + 1 < middle.size else t[-1]
        before = [edges[(edges > start) & (edges <= time)] for edges in levels]
        after = [edges[(edges >= time) & (edges < stop)] for edges in levels]
        spans = [after[1 - k][0] - before[k][-1] for k in (0, 1)
                 if before[k].size and after[1 - k].size]
        result.append(min(spans) if spans else np.nan)
    return middle, np.array(result)


def slowest_edge(t, v):
    """Slowest 20-80% edge of a waveform.

    The first and last crossings may be cut by the window, so they are left out. Any
    other edge that never reaches both levels is a runt and fails the measurement.
    """
    _, edges = edge_times(t, v)
    inner = edges[1:-1]
    if inner.size == 0:
        raise MeasurementError("too few transitions to measure an edge")
    if not np.all(np.isfinite(inner)):
        raise MeasurementError("an edge never reaches both the 20% and 80% levels")
    return float(inner.max())


def launch_margin(t, clock, data, half_period, launch_on_fall, t_from=0.0):
    """Worst margin of a selector input inside its launch window.

    A selector input must change only while its clock phase deselects it: an A input
    launches after the fall of ckp - ckn, a B input after its rise. D is the time from
    that clock crossing to the data crossing, and the margin of one transition is
    min(D, half_period - D) less half of the data edge (its 20-80% time over 0.6).
    The first and last data crossings may be cut by the window and are left out; a
    data edge that never settles fails.
    """
    t, clock = _check_waveform(t, clock)
    t, data = _check_waveform(t, data)
    keep = t >= t_from
    t, clock, data = t[keep], clock[keep], data[keep]
    clock_edges = crossings(t, clock, 0.0, -1 if launch_on_fall else +1)
    data_edges, edges = edge_times(t, data)
    data_edges, edges = data_edges[1:-1], edges[1:-1]
    if clock_edges.size == 0 or data_edges.size == 0:
        raise MeasurementError("no clock or data transitions to measure")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("a data edge never reaches both the 20% and 80% levels")
    worst = None
    for time, edge in zip(data_edges, edges):
        before = clock_edges[clock_edges <= time]
        if before.size == 0:
            continue
        delay = time - before[-1]
        margin = min(delay, half_period - delay) - 0.5 * edge / 0.6
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasurementError("no data transition follows a clock edge")
    return worst


def duty_cycle(t, v, level=0.0):
    """Mean share of the period that v spends above level, over whole periods from a rising crossing."""
    rising = crossings(t, v, level, +1)
    falling = crossings(t, v, level, -1)
    if rising.size < 2:
        raise MeasurementError("duty cycle needs at least one whole period")
    high = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise MeasurementError("a period does not hold exactly one falling crossing")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


def sampling_margin(clock_edges, data_edges):
    """Least time between a sampling clock edge and any data transition, either side."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if clock_edges.size == 0 or data_edges.size == 0:
        raise MeasurementError("no clock or data transitions to measure")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(data_edges))):
        raise MeasurementError("an edge time is not finite")
    index = np.searchsorted(data_edges, clock_edges)
    before = np.abs(clock_edges - data_edges[np.clip(index - 1, 0, data_edges.size - 1)])
    after = np.abs(data_edges[np.clip(index, 0, data_edges.size - 1)] - clock_edges)
    return float(np.minimum(before, after).min())


def nearest_offsets(edges, references):
    """Signed time from each reference edge to the nearest edge of edges, positive when that edge
    comes later. References outside the span of edges are left out, where the nearest edge may lie
    beyond the record."""
    edges = np.sort(np.asarray(edges, dtype=float))
    references = np.asarray(references, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(references))):
        raise MeasurementError("an edge time is not finite")
    if edges.size < 2:
        raise MeasurementError("fewer than two edges to measure from")
    references = references[(references >= edges[0]) & (references <= edges[-1])]
    if references.size == 0:
        raise MeasurementError("no reference edge inside the span of the edges")
    index = np.clip(np.searchsorted(edges, references), 1, edges.size - 1)
    before, after = edges[index - 1] - references, edges[index] - references
    return np.where(np.abs(before) <= np.abs(after), before, after)


def worst(values):
    """Smallest of named figures: (name, value)."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise MeasurementError("nothing to take the worst of")
    for name, value in items:
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"{name} has no finite value")
    return min(items, key=lambda item: item[1])


def energy_per_bit(t, supply_current, vdd, bit_rate, t_from, t_to):
    """Supply energy per bit (J) from the mean current over [t_from, t_to]."""
    t, current = _check_waveform(t, supply_current)
    if not (vdd > 0 and bit_rate > 0):
        raise MeasurementError("energy needs a positive supply and bit rate")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasurementError("energy window falls outside the waveform")
    keep = (t >= t_from) & (t <= t_to)
    mean = np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return abs(mean) * vdd / bit_rate


def tail_margins(t, margin, clock, delay=400e-12):
    """A tail's saturation margin (Vds - Vdsat) against its stage's input clock: (settled, crossing).

    settled is the least margin at delay after each crossing of the clock, where the stage
    has switched and its tail should be back in saturation; crossing is the least over the
    whole waveform, the crossings included. Crossings too late for delay to fit are left out.
    """
    t, margin = _check_waveform(t, margin)
    _, clock = _check_waveform(t, clock)
    edges = crossings(t, clock, 0.0)
    edges = edges[edges + delay <= t[-1]]
    if edges.size == 0:
        raise MeasurementError("no input clock crossing to read the tail margin after")
    settled = np.interp(edges + delay, t, margin)
    return float(settled.min()), float(margin.min())
