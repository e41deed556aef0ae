"""The kitebridge model: f and duty of the running macro from the parameters of its blocks.

The core period has two halves. PH low starts the falling half: kb_igen sources I_0 into the integrator's virtual
ground and DA1 adds I_g, so the triangle falls at S = (I_0 + I_g) / C0 until it crosses VTL. PH high starts the
rising half, in which the 2 I_0 sink leaves I_0 flowing out, and DA1's chopper has turned I_g round with it. Each
half runs from one vertex of the triangle to the next:

    T = (W + S' t_d') / S + t_d + (2 I_g lag_DA - q) / (I_0 + I_g)

where W is the window VTH - VTL, S' and t_d' belong to the half before (the triangle overshoots the threshold by
S' t_d' before it turns), t_d is the time from the threshold crossing to the vertex (comparator, latch, driver,
the offset current's switch and the integrator's turn-around), lag_DA is how much later DA1's output turns round
than the offset current (its settling after the chop, RV-5 of the design review: a factor on I_g, not a delay),
and q is the charge that DA1's chopper leaves at the edge. FOUT runs at twice the core rate:
f = 2 / (T_fall + T_rise).

I_g comes from DA1's measured current against the bridge voltage V_U = gamma I_B R_B in each chopper state, so
DA1's offset (the rho^2 terms) and its curvature are in it. The duty follows the phase comparator: V_T moves by
s I_T R_L2 from DA2's output, so FOUT's edge at the V_T crossing moves by that over the slope.
"""

from dataclasses import dataclass, replace

import numpy as np

from kitebridge import trim

FOUT_PER_CORE = 2


@dataclass
class Parameters:
    """One part at one corner and one pair of codes."""
    c0: float                 # F, C0 with the integrator's finite gain
    window: float             # V, VTH - VTL
    middle: float             # V, (VTH + VTL) / 2
    i_source: float           # A, the offset current while PH is low
    i_sink: float             # A, while PH is high
    delay_slopes: np.ndarray  # V/s, slopes at which the crossing-to-vertex times were measured
    delay_bottom: np.ndarray  # s, at VTL (falling half), against delay_slopes
    delay_top: np.ndarray     # s, at VTH (rising half)
    switch_source: float      # s, PH falling to the offset current's reversal
    switch_sink: float        # s, PH rising to its reversal
    da_lag_fall: float        # s, DA1 behind the offset current at the start of the falling half
    da_lag_rise: float
    residue_fall: float       # C, DA1's chopper charge at that edge, in the direction of the half
    residue_rise: float
    i_bridge: float           # A, I_B
    da1_voltage: np.ndarray   # V, bridge voltages of DA1's transfer
    da1_fall: np.ndarray      # A, DA1's current in the direction of the falling half (CK high)
    da1_rise: np.ndarray      # A, in the direction of the rising half (CK low)
    i_bo: float               # A, I_Bo
    r_bo: float               # Ohm, R_bo at the code
    da2_voltage: np.ndarray   # V, V(EXC) - V(IBO) of DA2's transfer
    da2_fall: np.ndarray      # A, DA2's current into V_T while CK is high (falling half)
    da2_rise: np.ndarray      # A, while CK is low
    vt0: float                # V, V_T with no current from DA2
    r_l2: float               # Ohm, V_T's source resistance
    duty_fall: np.ndarray     # s, FOUT's high time in the falling half beyond the ramp from V_T, against
    duty_rise: np.ndarray     # delay_slopes, and in the rising half


def _delay(parameters, slope, top):
    values = parameters.delay_top if top else parameters.delay_bottom
    return float(np.interp(slope, parameters.delay_slopes, values))


def da1_current(parameters, v_bridge):
    """DA1's output in the direction of each half, at bridge voltage v_bridge, from its measured transfer."""
    fall = np.polyval(np.polyfit(parameters.da1_voltage, parameters.da1_fall, 3), v_bridge)
    rise = np.polyval(np.polyfit(parameters.da1_voltage, parameters.da1_rise, 3), v_bridge)
    return float(fall), float(rise)


def transconductance(parameters):
    """DA1's transconductance at zero input, A/V, mean of both chopper states."""
    fall = np.polyfit(parameters.da1_voltage, parameters.da1_fall, 3)[-2]
    rise = np.polyfit(parameters.da1_voltage, parameters.da1_rise, 3)[-2]
    return float((fall + rise) / 2)


def halves(parameters, gamma, r_bridge=1000.0):
    """The falling and rising half periods (s) at gamma and R_B."""
    p = parameters
    v_bridge = gamma * p.i_bridge * r_bridge
    da_fall, da_rise = da1_current(p, v_bridge)
    current_fall = p.i_source + da_fall
    current_rise = p.i_sink + da_rise
    slope_fall = current_fall / p.c0
    slope_rise = current_rise / p.c0
    delay_fall = _delay(p, slope_fall, top=False) + p.switch_sink
    delay_rise = _delay(p, slope_rise, top=True) + p.switch_source
    signal_fall = da_fall - (p.da1_fall[np.argmin(abs(p.da1_voltage))])
    signal_rise = da_rise - (p.da1_rise[np.argmin(abs(p.da1_voltage))])
    charge_fall = 2 * signal_fall * p.da_lag_fall - p.residue_fall
    charge_rise = 2 * signal_rise * p.da_lag_rise - p.residue_rise
    fall = (p.window + slope_rise * delay_rise) / slope_fall + delay_fall + charge_fall / current_fall
    rise = (p.window + slope_fall * delay_fall) / slope_rise + delay_rise + charge_rise / current_rise
    return fall, rise


def frequency(parameters, gamma, r_bridge=1000.0):
    """FOUT's frequency (Hz) at gamma and R_B."""
    fall, rise = halves(parameters, gamma, r_bridge)
    return FOUT_PER_CORE / (fall + rise)


def duty(parameters, gamma, r_bridge=1000.0):
    """FOUT's duty cycle at gamma and R_B.

    FOUT is high from the triangle's V_T crossing to the latch's turn in each half. V_T sits at V_T0 + R_L2 I_T,
    where DA2's I_T follows V(EXC) - V(IBO) = I_B R_B - I_Bo R_bo and turns round with the chopper."""
    p = parameters
    fall, rise = halves(p, gamma, r_bridge)
    v_top = p.i_bridge * r_bridge - p.i_bo * p.r_bo
    vt_fall = p.vt0 + p.r_l2 * float(np.interp(v_top, p.da2_voltage, p.da2_fall))
    vt_rise = p.vt0 + p.r_l2 * float(np.interp(v_top, p.da2_voltage, p.da2_rise))
    v_bridge = gamma * p.i_bridge * r_bridge
    da_fall, da_rise = da1_current(p, v_bridge)
    slope_fall = (p.i_source + da_fall) / p.c0
    slope_rise = (p.i_sink + da_rise) / p.c0
    low = p.middle - p.window / 2
    high = p.middle + p.window / 2
    high_fall = (vt_fall - low) / slope_fall + float(np.interp(slope_fall, p.delay_slopes, p.duty_fall))
    high_rise = (high - vt_rise) / slope_rise + float(np.interp(slope_rise, p.delay_slopes, p.duty_rise))
    return (high_fall + high_rise) / (fall + rise)


def part(parameters, tf, tr, reference=(64, 16), r_ref=1.0, c0=1.0, r_bo=1.0, mirror=0.0, da1_offset=0.0,
         cmp_offsets=(0.0, 0.0)):
    """The part that `parameters` describe at codes `reference`, moved to codes tf and tr and given spreads.

    R_ref follows the f0 array's linear law and scales every current of kb_igen and R_L2; R_bo, R_G1 and R_G2
    follow the R_bo bank's law together, so DA1's and DA2's gains go inversely with them. r_ref, c0 and r_bo are
    factors on those parts, mirror is I_Bo / I_B - 1, da1_offset is DA1's input-referred offset (V), which
    its input chopper turns against the signal in every other half, and cmp_offsets move VTH (C1) and VTL (C2). The loop's delays are kept as measured, although the biases
    follow R_ref."""
    tf0, tr0 = reference
    ref_scale = r_ref * (1 + trim.TF_STEP * tf) / (1 + trim.TF_STEP * tf0)
    bank_scale = r_bo * (trim.RBO_MAIN + tr0) / (trim.RBO_MAIN + tr)
    p = parameters
    gain = 1 / bank_scale
    offset_current = transconductance(p) * gain * da1_offset
    high = p.middle + p.window / 2 + cmp_offsets[0]
    low = p.middle - p.window / 2 + cmp_offsets[1]
    return replace(
        p, c0=p.c0 * c0, window=high - low, middle=(high + low) / 2,
        i_source=p.i_source / ref_scale, i_sink=p.i_sink / ref_scale,
        i_bridge=p.i_bridge / ref_scale, i_bo=p.i_bo / ref_scale * (1 + mirror),
        da1_fall=p.da1_fall * gain + offset_current,
        da1_rise=p.da1_rise * gain - offset_current,
        r_bo=p.r_bo * bank_scale, da2_fall=p.da2_fall * gain,
        da2_rise=p.da2_rise * gain, r_l2=p.r_l2 * ref_scale)
