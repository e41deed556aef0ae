"""Trim procedure: two frequency readings and one duty reading give the f0 code TF and the R_bo code TR.

The tester reads a 1 kOhm reference bridge at 27 C and 3.3 V. The duty read at TR 16 gives R_bo(16), and
TR is set to the code whose R_bo lies nearest 1 kOhm. The frequency read in the same run at the reset code
TF 58 predicts the TF code from the array's linear law. A second reading, at the final TR and that
predicted code, corrects the last few steps, so neither the change of TR nor the period's departure from
a straight line in R_ref (the DA1 offset term grows with R_ref) reaches the result.
"""

TF_CODES = 128
TR_CODES = 31 + 1
TF_RESET = 58
TR_REFERENCE = 16

# R_ref(code) = R0 (1 + TF_STEP code)
TF_STEP = 0.0046

# R_bo(code) = 1 / (G_lsb (RBO_MAIN + code)), the main resistor counted in leg steps
RBO_MAIN = 109.2

# duty cycle change per relative change of R_B against R_bo (2.0 points per 1%)
DUTY_SLOPE = 2.0

F0_TARGET = 1.0e6
RBO_TARGET = 1000.0


class TrimError(ValueError):
    """The part needs a code outside its array, or a reading is unusable."""


def rbo_at_reference(duty, r_bridge=RBO_TARGET):
    """R_bo at TR 16 from the duty read on a bridge of r_bridge."""
    if not 0.0 < duty < 1.0:
        raise TrimError(f"duty {duty} is no duty cycle")
    ratio = 1.0 + (duty - 0.5) / DUTY_SLOPE
    if ratio <= 0:
        raise TrimError(f"duty {duty} lies outside the duty law")
    return r_bridge / ratio


def rbo_code(duty, r_bridge=RBO_TARGET, target=RBO_TARGET):
    """TR code whose R_bo lies nearest the target."""
    r16 = rbo_at_reference(duty, r_bridge)
    exact = (RBO_MAIN + TR_REFERENCE) * r16 / target - RBO_MAIN
    code = round(exact)
    if not 0 <= code < TR_CODES:
        raise TrimError(f"R_bo needs TR {exact:.1f}, outside 0 to {TR_CODES - 1} (R_bo(16) = {r16:.1f} Ohm)")
    return code


def tf_from_reading(frequency, code, target=F0_TARGET):
    """Fractional TF code that brings f to the target, from one reading at `code`.

    The period is taken as proportional to R_ref, which holds over a few steps and is the first guess over many.
    """
    if frequency <= 0:
        raise TrimError(f"frequency {frequency} is no reading")
    return (1.0 / TF_STEP + code) * frequency / target - 1.0 / TF_STEP


def tf_code(frequency, code, target=F0_TARGET):
    """Nearest TF code from one reading, checked against the array."""
    exact = tf_from_reading(frequency, code, target)
    result = round(exact)
    if not 0 <= result < TF_CODES:
        raise TrimError(f"f0 needs TF {exact:.1f}, outside 0 to {TF_CODES - 1}")
    return result


def trim(read, r_bridge=RBO_TARGET, target=F0_TARGET):
    """Run the procedure on a part. read(tf, tr) returns (frequency, duty) of one reading.

    Returns (tf, tr, details) where details holds the readings.
    """
    first_frequency, first_duty = read(TF_RESET, TR_REFERENCE)
    tr = rbo_code(first_duty, r_bridge)
    predicted = tf_code(first_frequency, TF_RESET, target)
    second_frequency, _ = read(predicted, tr)
    tf = tf_code(second_frequency, predicted, target)
    details = {
        "f_reset_hz": first_frequency,
        "duty_reset": first_duty,
        "tf_predicted": predicted,
        "f_predicted_hz": second_frequency,
    }
    return tf, tr, details
