"""Block runs that give the model its parameters, at one corner and one pair of codes.

Three decks run through the corner's header and cells netlist, in this order, each using what the one before
measured:

- drive: kb_logic, kb_igen, kb_rbank and both transconductors on the bench bridge, the latch set and reset by
  comparator-like pulses and the integrator's virtual ground held at VDD/2. It gives the currents, the bias
  outputs, and how late the offset current and DA1's output reverse after each edge of PH.
- loop: kb_integ with its three comparators and kb_logic, closed through a current into the virtual ground that
  PH reverses (the offset current with kb_igen's measured values, at three scales). It gives C0, the window and
  the time from each threshold crossing to the triangle's vertex, against the slope.
- transfer: DA1 and DA2 on DC sweeps of gamma and R_B, each chopper state in turn, with kb_igen's measured
  bridge currents and biases. It gives DA1's current against the bridge voltage, offset included, and DA2's.
"""

from dataclasses import dataclass, field

import numpy as np

from kitebridge import model, waves
from kitebridge.ngspice import BLOCK_SOLVER, BLOCK_SOLVERS, ROOT, BenchError, code_pins, echoed, pins, run

GAMMA_STEP = 2000e-6
R_BRIDGE = 1000.0
SCALES = (1.0, 0.8, 1.2)
SETTLE_WINDOW = 0.45e-6
STEP_V = 0.05

trapezoid = getattr(np, "trapezoid", None) or np.trapz


def header(corner, title):
    return [f"* {title}"] + corner.header + [f".include {corner.netlist}"]


def run_deck(corner, name, lines):
    folder = corner.folder / name
    settings = BLOCK_SOLVERS if BLOCK_SOLVER in lines else (None,)
    for attempt, setting in enumerate(settings):
        text = "\n".join(setting if line == BLOCK_SOLVER else line for line in lines) + "\n"
        try:
            log = run(text, folder)
        except (RuntimeError, OSError) as error:
            log = str(error)
            if "timestep too small" not in log.lower():
                raise BenchError(f"{name}: {error}") from None
        lowered = log.lower()
        if "timestep too small" not in lowered and "simulation(s) aborted" not in lowered:
            return log, folder
        if attempt == len(settings) - 1:
            raise BenchError(f"{name}: ngspice stopped short:\n{log[-1500:]}")
        print(f"# {name}: timestep too small with '{setting}'; the deck runs again with the next setting",
              flush=True)


def window_mean(time_axis, value, start, stop):
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"too few points between {start:.3g} and {stop:.3g} s")
    return float(trapezoid(value[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


def reversal_lag(time_axis, current, edge, before, after):
    """How late a current reverses after an edge: the step at the edge that carries the same charge.

    before and after are the settled levels on either side; the charge is counted from the edge to SETTLE_WINDOW
    past it."""
    inside = (time_axis >= edge) & (time_axis <= edge + SETTLE_WINDOW)
    charge = trapezoid(current[inside] - after, time_axis[inside])
    return float(charge / (before - after))


# ---- drive ----

@dataclass
class Drive:
    ib: float
    ibo: float
    i_source: float                 # into the virtual ground while PH is low
    i_sink: float                   # out of it while PH is high
    bias: dict
    lag_source: float               # PH falling to the offset current's reversal
    lag_sink: float                 # PH rising to its reversal
    da_lag_fall: float              # offset current's reversal to DA1's, in the half that PH low starts
    da_lag_rise: float
    residue_fall: float             # DA1's chopper charge at each edge, in the direction of the half it starts
    residue_rise: float
    vt: dict = field(default_factory=dict)
    c_offset: float = 0.0           # output capacitance of the offset current at the virtual ground
    c_da1: float = 0.0              # and of DA1


DRIVE_SIGNALS = ("i(viz)", "i(vda1)", "v(ph)", "v(vt)", "i(vexc)", "i(vrbo)",
                 "i(vmint)", "i(vmc1)", "i(vmc2)", "i(vmc3)", "i(vmda1)", "i(vmda2)", "i(vmda2o)")

# The supplies ramp up in RAMP and kb_igen's loop is steady by START. RST holds the latch from the start; then
# SET and RST follow in turn every microsecond, and gamma steps up before the fifth pulse.
RAMP = 0.5e-6
START = 4e-6
PULSES = [START + 1e-6 * k for k in range(1, 10)]


def at(microseconds):
    """A time of the drive run, counted from START."""
    return START + microseconds * 1e-6


def drive_deck(corner, tf, tr):
    lines = header(corner, "kitebridge model: drive")
    lines += [f".include {ROOT / 'tb' / 'kb_bridge.sp'}", BLOCK_SOLVER, "",
              f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"]
    lines += code_pins("tfh", tf, 7) + code_pins("trh", tr, 5)
    lines += ["",
              f"xigen vdd 0 excp ibo int vt ph phb ga ga {pins('tfh', 7)} ibda1s ibda2s ibint ibc1 ibc2 ibc3 kb_igen",
              "vmda1 ibda1s ibda1 0", "vmda2 ibda2s ibda2 0",
              f"xrbank ibo rbo g1a g1b g2a g2b {pins('trh', 5)} vdd 0 kb_rbank",
              "xda1 vdd 0 senp senn ck ckb g1a g1b da1out ibda1 la1 la1 lc1 lc1 kb_da1",
              "xda2 vdd 0 excp ibo ck ckb g2a g2b vtda2 ibda2 la2 la2 lc2 lc2 kb_da2 nout=1.05", "vmda2o vtda2 vt 0",
              "xlogic vdd 0 set rst v2 ck ckb ph phb fout kb_logic", ""]
    lines += ["* bridge with gamma stepped; R_bo returns through vrbo",
              "vexc excp exc 0", "vrbo rbo rbow 0", "xbridge exc senp senn rbow 0 gam rbs rw kb_bridge",
              f"vgam gam 0 pwl(0 0 {at(5.5):.6g} 0 {at(5.51):.6g} {GAMMA_STEP:g})",
              f"vrbs rbs 0 {R_BRIDGE:g}", "vrw rw 0 0", ""]
    # An ideal source right at DA1's output stopped ngspice at a chop edge; 100 Ohm is well below the
    # integrator's input impedance at the edge's frequencies.
    # Each source steps by STEP_V once, for the output capacitance that the virtual ground's steps charge.
    step = (f"pwl(0 {{vdd/2}} {at(1.3):.6g} {{vdd/2}} {at(1.3) + 1e-9:.6g} {{vdd/2+{STEP_V:g}}} "
            f"{at(1.7):.6g} {{vdd/2+{STEP_V:g}}} {at(1.7) + 1e-9:.6g} {{vdd/2}})")
    lines += ["* integrator virtual ground: the offset current and DA1 each into VDD/2 through 100 Ohm",
              f"viz intv 0 {step}", "riz int intv 100", f"vda1 da1v 0 {step}", "rda1 da1out da1v 100", ""]
    lines += ["* the integrator's and comparators' bias inputs"]
    for name in ("int", "c1", "c2", "c3"):
        node = "ibint" if name == "int" else f"ib{name}"
        lines += [f"vm{name} {node} d{name} 0", f"xmd{name} d{name} d{name} 0 0 sg13_hv_nmos w=4u l=1u ng=1"]
    set_points, reset_points = ["0 0"], [f"0 {{vdd}} {START:g} {{vdd}} {START + 1e-9:.6g} 0"]
    for index, start in enumerate(PULSES):
        points = set_points if index % 2 == 0 else reset_points
        points.append(f"{start - 1e-9:.6g} 0 {start:.6g} {{vdd}} {start + 15e-9:.6g} {{vdd}} "
                      f"{start + 16e-9:.6g} 0")
    lines += ["", "* comparator outputs into the latch, 1 ns edges through 100 Ohm",
              f"vsets sets 0 pwl({' '.join(set_points)})", "rset sets set 100",
              f"vrsts rsts 0 pwl({' '.join(reset_points)})", "rrst rsts rst 100",
              "vv2 v2s 0 0", "rv2 v2s v2 100", ""]
    lines += ["* wire loads as in kb_core, and the FOUT pin",
              "cw_int int 0 40f", "cw_vt vt 0 40f", "cw_ck ck 0 40f", "cw_ckb ckb 0 40f", "cw_ph ph 0 20f",
              "cw_phb phb 0 20f", "cw_set set 0 10f", "cw_rst rst 0 10f", "cfout fout 0 5p", ""]
    lines += [".save " + " ".join(DRIVE_SIGNALS), ".control", "set num_threads=1",
              f"tran 0.1n {PULSES[-1] + 0.2e-6:.4g} 0 2n",
              "wrdata drive.txt " + " ".join(DRIVE_SIGNALS), ".endc", ".end"]
    return lines


def run_drive(corner, tf, tr):
    _, folder = run_deck(corner, "drive", drive_deck(corner, tf, tr))
    time_axis, values = waves.read_wrdata(folder / "drive.txt", signals=len(DRIVE_SIGNALS))
    signal = {name: values[:, k] for k, name in enumerate(DRIVE_SIGNALS)}
    level = corner.vdd / 2
    ph_rising, ph_falling = waves.crossings(time_axis, signal["v(ph)"], level)

    def edge_near(edges, t):
        near = edges[np.abs(edges - t) < 50e-9]
        if len(near) != 1:
            raise BenchError(f"drive: no single PH edge near {t * 1e6:.2f} us")
        return float(near[0])

    def level_before(t):
        return window_mean(time_axis, signal["i(viz)"], t - 0.5e-6, t - 0.05e-6)

    # gamma 0: SET at 3 us turns PH low (source), RST at 4 us turns it high (sink)
    fall_edge = edge_near(ph_falling, at(3))
    rise_edge = edge_near(ph_rising, at(4))
    sink = level_before(at(3))
    source = level_before(at(4))
    sink_after = level_before(at(5))
    lag_source = reversal_lag(time_axis, signal["i(viz)"], fall_edge, sink, source)
    lag_sink = reversal_lag(time_axis, signal["i(viz)"], rise_edge, source, sink_after)

    # DA1's output: at gamma 0 the charge its chopper leaves at each edge beyond a step at the offset current's
    # reversal, then at gamma 2000 ppm how late the signal part reverses after the offset current does
    da = signal["i(vda1)"]

    def da_charge(edge, before, after):
        inside = (time_axis >= edge) & (time_axis <= edge + SETTLE_WINDOW)
        return float(trapezoid(da[inside] - after, time_axis[inside]))

    zero = [window_mean(time_axis, da, t - 0.5e-6, t - 0.05e-6) for t in (at(3), at(4), at(5))]
    residue_fall = da_charge(fall_edge, zero[0], zero[1]) - (zero[0] - zero[1]) * lag_source
    residue_rise = da_charge(rise_edge, zero[1], zero[2]) - (zero[1] - zero[2]) * lag_sink
    step = [window_mean(time_axis, da, t - 0.5e-6, t - 0.05e-6) for t in (at(7), at(8), at(9))]
    da_fall = (da_charge(edge_near(ph_falling, at(7)), step[0], step[1]) - residue_fall) / (step[0] - step[1])
    da_rise = (da_charge(edge_near(ph_rising, at(8)), step[1], step[2]) - residue_rise) / (step[1] - step[2])

    def capacitance(current):
        base = window_mean(time_axis, current, at(1.1), at(1.29))
        inside = (time_axis >= at(1.3)) & (time_axis <= at(1.6))
        return float(-trapezoid(current[inside] - base, time_axis[inside]) / STEP_V)

    bias = {name: window_mean(time_axis, signal[f"i(vm{name})"], at(2.5), at(2.95))
            for name in ("int", "c1", "c2", "c3", "da1", "da2")}
    # V_T = V_T0 + R_L2 I_T, from its two states at gamma 0
    vt_sink = window_mean(time_axis, signal["v(vt)"], at(2.5), at(2.95))
    vt_source = window_mean(time_axis, signal["v(vt)"], at(3.5), at(3.95))
    it_sink = window_mean(time_axis, signal["i(vmda2o)"], at(2.5), at(2.95))
    it_source = window_mean(time_axis, signal["i(vmda2o)"], at(3.5), at(3.95))
    if abs(it_source - it_sink) < 1e-9:
        raise BenchError("drive: DA2's output does not change with the chopper")
    r_l2 = (vt_source - vt_sink) / (it_source - it_sink)
    vt = {"r_l2": r_l2, "vt0": vt_sink - r_l2 * it_sink}
    return Drive(ib=window_mean(time_axis, signal["i(vexc)"], at(2.5), at(2.95)),
                 ibo=window_mean(time_axis, signal["i(vrbo)"], at(2.5), at(2.95)),
                 i_source=source, i_sink=-sink, bias=bias,
                 lag_source=lag_source, lag_sink=lag_sink,
                 da_lag_fall=da_fall - lag_source, da_lag_rise=da_rise - lag_sink,
                 residue_fall=residue_fall, residue_rise=-residue_rise, vt=vt,
                 c_offset=capacitance(signal["i(viz)"]), c_da1=capacitance(da))


# ---- loop ----

@dataclass
class Loop:
    c0: float
    window: float
    slopes: dict        # scale: (falling slope, rising slope) in V/s, magnitudes
    delays: dict        # scale: (threshold crossing to vertex at the bottom, at the top)
    half_periods: dict  # scale: (falling half, rising half), for the record
    duty_offsets: dict  # scale: FOUT's high time in (falling, rising) half beyond the ramp from V_T
    middle: float       # V, the window's centre


LOOP_SIGNALS = ("v(v1)", "v(vth)", "v(vtl)", "v(ph)", "v(fout)", "v(vt)")
# Each scale runs for LOOP_SETTLE and then at least LOOP_HALVES half periods, estimated from the largest C0
# that the kit's corners allow.
LOOP_SETTLE = 1.2e-6
LOOP_HALVES = 4.6
C0_LARGEST = 5.5e-12


def loop_segments(corner, drive):
    """Start and length of each scale's segment."""
    segments, start = [], 0.0
    for scale in SCALES:
        half = C0_LARGEST * corner.vdd / 2 / (scale * min(drive.i_source, drive.i_sink))
        length = LOOP_SETTLE + LOOP_HALVES * half
        segments.append((start, length))
        start += length
    return segments


def loop_deck(corner, drive):
    lines = header(corner, "kitebridge model: loop")
    lines += [BLOCK_SOLVER, "", "vdd vdd 0 {vdd}", "",
              "* bias currents as kb_igen gives them"]
    for name, node in (("int", "ibint"), ("c1", "ibc1"), ("c2", "ibc2"), ("c3", "ibc3")):
        lines.append(f"ib{name} vdd {node} {drive.bias[name]:.6e}")
    lines += ["", "xint vdd 0 int v1 cf vtl vth ibint kb_integ",
              "* the loop runs through C0; the inductor only sets the operating point", "lop cf int 1e9",
              "vcf v1 cf 0",
              "xc1 vdd 0 v1 vth set ibc1 kb_cmp", "xc2 vdd 0 vtl v1 rst ibc2 kb_cmp",
              "xc3 vdd 0 v1 vt v2 ibc3 kb_cmp",
              "* V_T at VDD/2 through the divider's resistance, as the drive run measures it",
              "vvt vts 0 {vdd/2}", f"rvt vts vt {drive.vt['r_l2']:.6g}",
              "xlogic vdd 0 set rst v2 ck ckb ph phb fout kb_logic", ""]
    # the current starts after the operating point, which the inductor would otherwise carry on
    scale_points = ["0 0 0.1u 0"]
    segments = loop_segments(corner, drive)
    for scale, (start, length) in zip(SCALES, segments):
        scale_points.append(f"{start + 0.1e-6 + 1e-9:.6g} {scale:g} {start + length:.6g} {scale:g}")
    lines += ["* the offset current into the virtual ground, reversed by PH as kb_igen's switch does; its",
              "* scale steps through the slopes",
              f"vscale scale 0 pwl({' '.join(scale_points)})",
              f"bz 0 int i = v(scale)*({drive.i_source:.6e}*(1 - v(ph)/{corner.vdd:g}) - "
              f"{drive.i_sink:.6e}*v(ph)/{corner.vdd:g})", ""]
    lines += ["* wire loads as in kb_core, the choppers' gates and the FOUT pin",
              "cw_int int 0 40f", "cw_v1 v1 0 60f", "cw_vtl vtl 0 20f", "cw_vth vth 0 20f", "cw_vt vt 0 40f",
              "cw_ibint ibint 0 20f", "cw_ibc1 ibc1 0 20f", "cw_ibc2 ibc2 0 20f", "cw_ibc3 ibc3 0 20f",
              "* the output capacitance of kb_igen's offset current and of DA1, on the virtual ground",
              f"cout int 0 {drive.c_offset + drive.c_da1:.4e}", "cw_set set 0 10f", "cw_rst rst 0 10f", "cw_v2 v2 0 10f",
              "cck ck 0 0.5p", "cckb ckb 0 0.5p", "cph ph 0 50f", "cphb phb 0 50f", "cfout fout 0 5p",
              ".nodeset v(xlogic.q)=0", ""]
    lines += [".save " + " ".join(LOOP_SIGNALS), ".control", "set num_threads=1",
              f"tran 0.1n {sum(segments[-1]) + 0.1e-6:.6g} 0 2n",
              "wrdata loop.txt " + " ".join(LOOP_SIGNALS), ".endc", ".end"]
    return lines


def ramp_line(time_axis, value, start, stop):
    """Straight line through the middle of one ramp."""
    inside = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(inside) < 5:
        raise BenchError("loop: a ramp too short to fit")
    slope, offset = np.polyfit(time_axis[inside], value[inside], 1)
    return slope, offset


def run_loop(corner, drive):
    _, folder = run_deck(corner, "loop", loop_deck(corner, drive))
    time_axis, values = waves.read_wrdata(folder / "loop.txt", signals=len(LOOP_SIGNALS))
    v1, vth, vtl, ph, fout, vt = (values[:, k] for k in range(6))
    level = corner.vdd / 2
    ph_rising, ph_falling = waves.crossings(time_axis, ph, level)
    edges = np.sort(np.concatenate([ph_rising, ph_falling]))
    slopes, delays, halves, c0s, windows, middles, duty_offsets = {}, {}, {}, [], [], [], {}
    for scale, (start, length) in zip(SCALES, loop_segments(corner, drive)):
        # the last four vertices of the segment, three halves between them
        inside = edges[(edges > start + LOOP_SETTLE) & (edges < start + length)]
        if len(inside) < 4:
            raise BenchError(f"loop: fewer than four edges of PH at scale {scale}")
        inside = inside[-4:]
        lines = []
        for first, second in zip(inside[:-1], inside[1:]):
            length = second - first
            lines.append(ramp_line(time_axis, v1, first + 0.2 * length, second - 0.2 * length))
        # Thresholds are the taps' means over the segment, the same that make the window, so that a comparator's
        # offset and the kickback on the taps count in the crossing-to-vertex time, once.
        high = window_mean(time_axis, vth, inside[0], inside[-1])
        low = window_mean(time_axis, vtl, inside[0], inside[-1])
        fall, rise, bottom, top = [], [], [], []
        for (slope_a, offset_a), (slope_b, offset_b) in zip(lines[:-1], lines[1:]):
            vertex = (offset_b - offset_a) / (slope_a - slope_b)
            if slope_a < 0:
                # a falling ramp ends at the bottom: it crossed VTL, and PH rose
                bottom.append(vertex - (low - offset_a) / slope_a)
                fall.append(-slope_a)
            else:
                top.append(vertex - (high - offset_a) / slope_a)
                rise.append(slope_a)
        # FOUT is high from the V_T crossing (C3, EX-OR) to the latch's turn (comparator, latch, EX-OR), so
        # its high time in a half is the ramp from V_T to the threshold and what the edges add
        fout_rising, fout_falling = waves.crossings(time_axis, fout, level)
        centre = window_mean(time_axis, vt, inside[0], inside[-1])
        extra_fall, extra_rise = [], []
        for edge, (slope_a, _) in zip(inside[1:], lines):
            ends = fout_falling[(fout_falling > edge - 20e-9) & (fout_falling < edge + 50e-9)]
            starts = fout_rising[(fout_rising < edge) & (fout_rising > edge - 0.9 * (edge - inside[0]))]
            if len(ends) != 1 or not len(starts):
                raise BenchError(f"loop: FOUT has no single high time before the edge at {edge * 1e6:.3f} us")
            high_time = ends[0] - starts[-1]
            if slope_a < 0:
                extra_fall.append(high_time - (centre - low) / -slope_a)
            else:
                extra_rise.append(high_time - (high - centre) / slope_a)
        if not (extra_fall and extra_rise):
            raise BenchError(f"loop: no FOUT high time in each half at scale {scale}")
        duty_offsets[scale] = (float(np.mean(extra_fall)), float(np.mean(extra_rise)))
        if not (fall and rise):
            raise BenchError(f"loop: no vertex of each kind at scale {scale}")
        slopes[scale] = (float(np.mean([-s for s, _ in lines if s < 0])), float(np.mean([s for s, _ in lines if s > 0])))
        delays[scale] = (float(np.mean(bottom)), float(np.mean(top)))
        halves[scale] = tuple(float(x) for x in np.diff(inside[-3:]))
        c0s.append(scale * drive.i_source / slopes[scale][0])
        c0s.append(scale * drive.i_sink / slopes[scale][1])
        windows.append(high - low)
        middles.append((high + low) / 2)
    return Loop(c0=float(np.mean(c0s)), window=float(np.mean(windows)), slopes=slopes, delays=delays,
                half_periods=halves, duty_offsets=duty_offsets, middle=float(np.mean(middles)))


# ---- transfer ----

@dataclass
class Transfer:
    gammas: np.ndarray
    da1_aligned: dict     # chopper state: DA1's current in the direction of its half, against gamma
    v_bridge: np.ndarray  # SENP - SENN at each gamma
    rbs: np.ndarray
    da2: dict             # chopper state: DA2's output current against R_B
    v_top: np.ndarray     # V(EXC) - V(IBO) at each R_B
    r_bo: float


TRANSFER_GAMMAS = np.arange(-2500e-6, 2500e-6 + 1e-9, 250e-6)


def transfer_deck(corner, drive, tr):
    lines = header(corner, "kitebridge model: transfer")
    lines += [f".include {ROOT / 'tb' / 'kb_bridge.sp'}", ".option method=gear reltol=1e-4", "",
              "vdd vdd 0 {vdd}"]
    lines += code_pins("trh", tr, 5)
    lines += ["", "* bridge and R_bo fed with kb_igen's currents",
              f"iexc vdd exc {drive.ib:.6e}", f"iibo vdd ibo {drive.ibo:.6e}",
              "xbridge exc senp senn rbow 0 gam rbs rw kb_bridge", "vrbo rbo rbow 0",
              f"xrbank ibo rbo g1a g1b g2a g2b {pins('trh', 5)} vdd 0 kb_rbank",
              "vgam gam 0 0", f"vrbs rbs 0 {R_BRIDGE:g}", "vrw rw 0 0", "",
              "* both transconductors on kb_igen's biases, outputs held at VDD/2",
              f"ibda1 vdd ibda1 {drive.bias['da1']:.6e}", f"ibda2 vdd ibda2 {drive.bias['da2']:.6e}",
              "xda1 vdd 0 senp senn ck ckb g1a g1b out1 ibda1 la1 la1 lc1 lc1 kb_da1",
              "xda2 vdd 0 exc ibo ck ckb g2a g2b out2 ibda2 la2 la2 lc2 lc2 kb_da2 nout=1.05",
              "vo1 out1 0 {vdd/2}", "vo2 out2 0 {vdd/2}",
              "* chopper held in one state, then the other", "vck ck 0 {vdd}", "vckb ckb 0 0", ""]
    start, stop = TRANSFER_GAMMAS[0], TRANSFER_GAMMAS[-1]
    step = TRANSFER_GAMMAS[1] - TRANSFER_GAMMAS[0]
    sweep = f"dc vgam {start:.6g} {stop:.6g} {step:.6g}"
    rb_sweep = "dc vrbs 800 1250 25"
    lines += [".control", "set num_threads=1",
              sweep, "wrdata da1_high.txt i(vo1) v(senp)-v(senn)",
              rb_sweep, "wrdata da2_high.txt i(vo2) v(exc)-v(ibo)",
              "alter vck dc = 0", f"alter vckb dc = {corner.vdd:g}",
              sweep, "wrdata da1_low.txt i(vo1) v(senp)-v(senn)",
              rb_sweep, "wrdata da2_low.txt i(vo2) v(exc)-v(ibo)",
              "op", "let r_bo = v(ibo)/i(vrbo)", "echo r_bo_ohm = $&r_bo",
              ".endc", ".end"]
    return lines


def run_transfer(corner, drive, tr):
    log, folder = run_deck(corner, "transfer", transfer_deck(corner, drive, tr))
    da1, da2, v_bridge, v_top = {}, {}, None, None
    for state, sign in (("high", 1.0), ("low", -1.0)):
        sweep, values = waves.read_wrdata(folder / f"da1_{state}.txt", signals=2)
        if len(sweep) != len(TRANSFER_GAMMAS) or not np.allclose(sweep, TRANSFER_GAMMAS, atol=1e-9):
            raise BenchError("transfer: DA1's sweep did not run over every gamma")
        da1[state] = sign * values[:, 0]
        v_bridge = values[:, 1]
        rbs, values = waves.read_wrdata(folder / f"da2_{state}.txt", signals=2)
        da2[state] = values[:, 0]
        v_top = values[:, 1]
    r_bo = echoed(log, ["r_bo_ohm"], "transfer")["r_bo_ohm"]
    return Transfer(TRANSFER_GAMMAS.copy(), da1, v_bridge, rbs, da2, v_top, r_bo)


@dataclass
class Blocks:
    drive: Drive
    loop: Loop
    transfer: Transfer


def characterize(corner, tf, tr):
    """Every block run at this corner, at codes tf and tr."""
    drive = run_drive(corner, tf, tr)
    loop = run_loop(corner, drive)
    transfer = run_transfer(corner, drive, tr)
    return Blocks(drive, loop, transfer)


def parameters(blocks):
    """The model's parameters from the block runs."""
    drive, loop, transfer = blocks.drive, blocks.loop, blocks.transfer
    scales = sorted(loop.slopes)
    return model.Parameters(
        c0=loop.c0, window=loop.window, middle=loop.middle,
        i_source=drive.i_source, i_sink=drive.i_sink,
        delay_slopes=np.array([loop.slopes[scale][0] for scale in scales]),
        delay_bottom=np.array([loop.delays[scale][0] for scale in scales]),
        delay_top=np.array([loop.delays[scale][1] for scale in scales]),
        switch_source=drive.lag_source, switch_sink=drive.lag_sink,
        da_lag_fall=drive.da_lag_fall, da_lag_rise=drive.da_lag_rise,
        residue_fall=drive.residue_fall, residue_rise=drive.residue_rise,
        i_bridge=drive.ib, i_bo=drive.ibo,
        da1_voltage=transfer.v_bridge, da1_fall=transfer.da1_aligned["high"], da1_rise=transfer.da1_aligned["low"],
        r_bo=transfer.r_bo, da2_voltage=transfer.v_top, da2_fall=transfer.da2["high"], da2_rise=transfer.da2["low"],
        vt0=drive.vt["vt0"], r_l2=drive.vt["r_l2"],
        duty_fall=np.array([loop.duty_offsets[scale][0] for scale in scales]),
        duty_rise=np.array([loop.duty_offsets[scale][1] for scale in scales]))
