import pytest

from kitebridge import trim


class SyntheticPart:
    """A part with a known R_ref, C0 and R_bo, a loop delay and a DA1 offset whose share grows with R_ref."""

    def __init__(self, rc_scale=1.0, rbo_scale=1.0, rho=0.1, delay=10e-9):
        self.rc_scale = rc_scale
        self.rbo_scale = rbo_scale
        self.rho = rho
        self.delay = delay
        self.readings = []

    def r_ref(self, tf):
        return (1 + trim.TF_STEP * tf) / (1 + trim.TF_STEP * trim.TF_RESET)

    def r_bo(self, tr):
        return 1000.0 * self.rbo_scale * (trim.RBO_MAIN + 15) / (trim.RBO_MAIN + tr)

    def period(self, tf, tr):
        r = self.r_ref(tf)
        # rho = I_os / I_0 grows with R_ref and falls as R_G1 (one R_bo unit) rises
        rho = self.rho * r * 1000.0 / self.r_bo(tr)
        # loop delay lengthens every output period by 2 t_d; a typical part runs at 1 MHz at the reset code
        base = (1e-6 - 2 * self.delay) / 1.0101
        return base * self.rc_scale * r * (1 + rho**2) + 2 * self.delay

    def read(self, tf, tr):
        self.readings.append((tf, tr))
        duty = 0.5 + trim.DUTY_SLOPE * (1000.0 - self.r_bo(tr)) / self.r_bo(tr)
        return 1.0 / self.period(tf, tr), duty


@pytest.mark.parametrize("rc_scale", [0.82, 0.9, 1.0, 1.1, 1.2])
@pytest.mark.parametrize("rbo_scale", [0.9, 1.0, 1.1])
def test_f0_within_limit_after_trim(rc_scale, rbo_scale):
    part = SyntheticPart(rc_scale=rc_scale, rbo_scale=rbo_scale)
    tf, tr, _ = trim.trim(part.read)
    f0 = 1.0 / part.period(tf, tr)
    assert abs(f0 / 1e6 - 1) < 0.003
    assert abs(part.r_bo(tr) / 1000.0 - 1) < 0.005


def test_slow_part_with_offset_term():
    # a slow part near code 2 with rho 0.1: a straight line through TF 32 and 96 would miss by 0.135%
    part = SyntheticPart(rc_scale=1.26, rho=0.1)
    tf, tr, _ = trim.trim(part.read)
    f0 = 1.0 / part.period(tf, tr)
    assert tf <= 4
    assert abs(f0 / 1e6 - 1) < 0.0025


def test_both_frequencies_read_at_the_final_tr():
    part = SyntheticPart(rbo_scale=1.08)
    tf, tr, _ = trim.trim(part.read)
    assert part.readings[0][1] == trim.TR_REFERENCE
    assert part.readings[1][1] == tr != trim.TR_REFERENCE


def test_rbo_code_direction():
    # a high R_bo lowers the duty on a 1 kOhm bridge and needs more conductance, a higher code
    assert trim.rbo_code(0.5 - 2 * 0.05) > trim.rbo_code(0.5) > trim.rbo_code(0.5 + 2 * 0.05)


def test_tf_code_direction_and_size():
    # a part 10% fast at TF 54 needs R_ref 10% longer: about 10% / 0.46% more steps from 1/0.0046 + 54
    code = trim.tf_from_reading(1.1e6, 54)
    assert code == pytest.approx(54 + 0.1 * (1 / trim.TF_STEP + 54), rel=1e-9)
    assert trim.tf_from_reading(0.9e6, 54) < 54


def test_out_of_range_raises():
    with pytest.raises(trim.TrimError):
        trim.trim(SyntheticPart(rc_scale=1.3).read)
    with pytest.raises(trim.TrimError):
        trim.trim(SyntheticPart(rc_scale=0.75).read)
    with pytest.raises(trim.TrimError):
        trim.trim(SyntheticPart(rbo_scale=1.5).read)


def test_unusable_readings_raise():
    with pytest.raises(trim.TrimError):
        trim.rbo_code(1.2)
    with pytest.raises(trim.TrimError):
        trim.tf_code(0.0, 54)
