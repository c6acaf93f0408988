"""The model's phase-step response against a transistor trace of the same step."""
import numpy as np

from .timeloop import Loop

MIN_STEP = 10e-12
MIN_POINTS = 10
GRID_TOL = 0.1


def model_step(params, ratio, err0_s, cycles, band=None, vctrl=None, cp_code=None,
               offset_s=0.0, ref_t=None):
    """Error (fb - ref, s) at `cycles` comparisons of the time model, started closed at its lock
    point (or the band and vctrl given) with the first comparison at err0_s. offset_s is the
    static error that the loop settles to. ref_t, the reference edge of each comparison in a run
    (s), puts the model's reference edges as far from its grid as the run's lie from theirs (see
    ref_shifts); without it the model's reference is a perfect grid."""
    shift = None
    if ref_t is not None:
        dev = ref_shifts(ref_t, params.tref, cycles)

        def shift(grid):
            k = int(round(grid / params.tref)) - 1
            return 0.0 if k < 0 else float(dev[min(k, cycles - 1)])
    loop = Loop.locked(params, ratio, err0_s - offset_s, band=band, vctrl=vctrl, cp_code=cp_code,
                       ref_shift=shift)
    out = np.empty(cycles)
    for k in range(cycles):
        loop.advance_to((k + 1.5) * params.tref)
        if loop.last_fb is None or loop.last_fb < (k + 0.5) * params.tref:
            raise ValueError(f"the model gave no feedback edge at comparison {k}")
        out[k] = loop.phase_err_s
    return out + offset_s


def ref_shifts(ref_t, tref, cycles):
    """How far each of a run's `cycles` reference edges (s, one a comparison, in order) lies from
    the grid of whole periods through the first: ref_t[k] - ref_t[0] - k Tref. Every edge must
    fall within GRID_TOL periods of its place on that grid."""
    t = np.asarray(ref_t, dtype=float)
    if t.ndim != 1 or t.size != cycles:
        raise ValueError(f"reference edges: {t.size} given for {cycles} comparisons")
    if not np.all(np.isfinite(t)):
        raise ValueError("reference edges: non-finite values")
    dev = (t - t[0]) - np.arange(cycles) * tref
    if np.any(np.abs(dev) > GRID_TOL * tref):
        raise ValueError("reference edges: not one a period (an edge lies more than "
                         f"{GRID_TOL:g} periods from its place)")
    return dev


def trace_cycles(trace_t, trace_err, tref):
    """Comparison index of each trace point: the trace's times must fall on the reference grid."""
    t = np.asarray(trace_t, dtype=float)
    e = np.asarray(trace_err, dtype=float)
    if t.ndim != 1 or t.shape != e.shape:
        raise ValueError("trace: times and errors must be vectors of one length")
    if t.size < MIN_POINTS:
        raise ValueError(f"trace: {t.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise ValueError("trace: non-finite values")
    k = np.round((t - t[0]) / tref)
    if np.any(np.abs((t - t[0]) / tref - k) > GRID_TOL):
        raise ValueError("trace: times are not on the reference period's grid")
    if np.any(np.diff(k) < 1):
        raise ValueError("trace: times must rise by whole periods")
    return k.astype(int), e


def step_compare(trace_t, trace_err, params, ratio, band=None, vctrl=None, cp_code=None,
                 offset_s=0.0):
    """The largest gap between the trace and the model's response from the trace's first
    error, as a share (%) of that step; with the model's errors and the worst comparison."""
    k, e = trace_cycles(trace_t, trace_err, params.tref)
    step = e[0] - offset_s
    if abs(step) < MIN_STEP:
        raise ValueError(f"trace: a step of {step * 1e12:.2f} ps is too small to compare")
    model = model_step(params, ratio, e[0], int(k[-1]) + 1, band, vctrl, cp_code, offset_s)[k]
    gap = np.abs(e - model)
    worst = int(np.argmax(gap))
    return dict(pct=float(gap[worst] / abs(step) * 100), cycle=int(k[worst]), model=model)


def step_err_pct(trace_t, trace_err, params, ratio, **where):
    return step_compare(trace_t, trace_err, params, ratio, **where)["pct"]


MIN_CHANGE = 1e-12
MIN_CYCLES = 3


def pair_compare(err_lag, err_lead, params, ratio, band=None, cp_code=None, ref_lag=None,
                 ref_lead=None):
    """The model against a pair of runs started late (err_lag, fb - ref > 0 at the first
    comparison) and early, cycle by cycle. The pair's difference cancels what both runs share (a
    preset off its lock point); its change since the first comparison is the loop's correction.
    ref_lag and ref_lead, the runs' reference edges at the PFD (s), give the model's reference
    each run's own edges (model_step), so that the model corrects what the runs' PFD was given;
    without them the model's reference is a perfect grid.
    Returns the largest gap between the model's change and the runs' change, as a share (%) of
    the runs' largest change, with the model's errors and the comparison where the gap lies."""
    lag = np.asarray(err_lag, dtype=float)
    lead = np.asarray(err_lead, dtype=float)
    if lag.ndim != 1 or lag.shape != lead.shape:
        raise ValueError("pair: the two runs' errors must be vectors of one length")
    if lag.size < MIN_CYCLES:
        raise ValueError(f"pair: {lag.size} comparisons, at least {MIN_CYCLES} needed")
    if not (np.all(np.isfinite(lag)) and np.all(np.isfinite(lead))):
        raise ValueError("pair: non-finite errors")
    if not lag[0] > 0 > lead[0]:
        raise ValueError(f"pair: first errors {lag[0] * 1e12:+.2f} and {lead[0] * 1e12:+.2f} ps "
                         "are not a late and an early start")
    if (ref_lag is None) != (ref_lead is None):
        raise ValueError("pair: reference edges for one run only")
    where = dict(band=band, cp_code=cp_code)
    m_lag = model_step(params, ratio, lag[0], lag.size, ref_t=ref_lag, **where)
    m_lead = model_step(params, ratio, lead[0], lead.size, ref_t=ref_lead, **where)
    runs = (lag - lead) - (lag[0] - lead[0])
    model = (m_lag - m_lead) - (m_lag[0] - m_lead[0])
    scale = float(np.max(np.abs(runs)))
    if scale < MIN_CHANGE:
        raise ValueError(f"pair: the runs' difference changed by only {scale * 1e12:.3f} ps, "
                         "which measures no correction")
    gap = np.abs(model - runs)
    worst = int(np.argmax(gap))
    return dict(pct=float(gap[worst] / scale * 100), cycle=worst, model_lag=m_lag,
                model_lead=m_lead, change_runs=runs, change_model=model)
