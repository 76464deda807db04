# Chapter worked wire examples

import math

import pytest

# Figures come from Microelectronic Test Structures for CMOS Technology, Chapter 2. The chapter's
# Appendix A is not in the project's copy. Every input below is stated in the chapter text except two
# of the buffered 1000 um path, which are inferred from it: the 20-finger driver's output capacitance
# and the far-end load. Its ratio of 2.03 is computed here; the chapter prints only ">2x".
OHM, UM, FF, PH, PS = 1.0, 1e-6, 1e-15, 1e-12, 1e-12

# Section 2.4.3: "Consider a case where Rw = 2.0 ohm/um, Cw = 0.2 fF/um, and Lw = 0.5 pH/um."
WIRE_R = 2.0 * OHM / UM
WIRE_C = 0.2 * FF / UM
WIRE_L = 0.5 * PH / UM

# Section 2.4.3: "inverters with W = 2 um each (Rsw/W = 1,000 ohm, Cin W = Cout W = 2.0 fF)"
INVERTER_R = 1000 * OHM
INVERTER_CIN = 2.0 * FF
INVERTER_COUT = 2.0 * FF


def elmore_stage(driver_r, driver_cout, wire_r, wire_c, load_c):
    """Eq. 2.12 in absolute terms: Rsw/W1 (Cout W1 + Cw l + Cin W2) + Rw l Cin W2 + Rw Cw l^2 / 2."""
    return driver_r * (driver_cout + wire_c + load_c) + wire_r * load_c + wire_r * wire_c / 2


# 100 um inverter to inverter (Section 2.4.3)

def test_inverter_to_inverter_100um():
    length = 100 * UM

    # "Neglecting the 200 ohm wire resistance, the lower limit on the RC time constant is 1,000 x 24 fF = 24 ps"
    assert WIRE_R * length == pytest.approx(200 * OHM)
    load = INVERTER_COUT + WIRE_C * length + INVERTER_CIN
    rc = INVERTER_R * load
    assert load == pytest.approx(24 * FF, rel=1e-6, abs=0)
    assert rc == pytest.approx(24 * PS, rel=1e-6, abs=0)

    # "L/R = 50 pH/1,000 ohm = 0.05 ps", with L = Lw l from Eq. 2.10
    inductance = WIRE_L * length
    l_over_r = inductance / INVERTER_R
    assert inductance == pytest.approx(50 * PH, rel=1e-6, abs=0)
    assert l_over_r == pytest.approx(0.05 * PS, rel=1e-6, abs=0)

    # "l (Lw Cw)^0.5 = 1.0 ps", the time of flight
    flight = length * math.sqrt(WIRE_L * WIRE_C)
    assert flight == pytest.approx(1.0 * PS, rel=1e-6, abs=0)

    # "it is 480x the L/R time constant and 24x the electromagnetic wave propagation delay"
    print(f"100 um: RC {rc / PS:.3g} ps, L/R {l_over_r / PS:.3g} ps, flight {flight / PS:.3g} ps, "
          f"ratios {rc / l_over_r:.4g} and {rc / flight:.4g}", flush=True)
    assert rc / l_over_r == pytest.approx(480)
    assert rc / flight == pytest.approx(24)


# 40 um short wire (Section 2.4.4, after Eq. 2.13)

def test_short_wire_40um():
    length = 40 * UM

    # "a 40 um long M1 wire of width 0.1 um has a resistance of 80 ohm and a capacitance of 8 fF",
    # recomputed with the per-unit figures of Section 2.4.3
    resistance = WIRE_R * length
    capacitance = WIRE_C * length
    assert resistance == pytest.approx(80 * OHM)
    assert capacitance == pytest.approx(8 * FF, rel=1e-6, abs=0)

    # "its RC time constant is 0.32 ps" is Eq. 2.11, Rw Cw l^2 / 2. The plain product R C is 0.64 ps.
    wire_delay = WIRE_R * WIRE_C * length**2 / 2
    assert wire_delay == pytest.approx(0.32 * PS, rel=1e-6, abs=0)
    assert resistance * capacitance == pytest.approx(0.64 * PS, rel=1e-6, abs=0)

    # "driven by a standard inverter with W = 2 um and Rsw = 2,000 ohm um, the Rsw1 Cw l/W1 delay is 8 ps"
    specific_r = 2000 * OHM * UM
    driver_width = 2 * UM
    driver_delay = specific_r * capacitance / driver_width
    print(f"40 um: {resistance:.3g} ohm, {capacitance / FF:.3g} fF, Eq. 2.11 {wire_delay / PS:.3g} ps, "
          f"Rsw1 Cw l/W1 {driver_delay / PS:.3g} ps", flush=True)
    assert driver_delay == pytest.approx(8 * PS, rel=1e-6, abs=0)


# buffered 1000 um path (Section 2.4.4, after Eq. 2.14)

# sheet resistance from the 40 um, 0.1 um wide, 80 ohm wire by Eq. 2.6, R = rho_sh l / w
SHEET = 80 * OHM * (0.1 * UM) / (40 * UM)
PATH_WIDTH = 0.2 * UM


def test_buffered_path_1000um_wire_totals():
    length = 1000 * UM

    # "a 0.2 um wide M1 wire, 1,000 um in length, has a total capacitance of 200 fF and a resistance of 1,000 ohm"
    capacitance = WIRE_C * length
    resistance = SHEET * length / PATH_WIDTH
    print(f"1000 um at 0.2 um: {capacitance / FF:.4g} fF, {resistance:.4g} ohm "
          f"(sheet {SHEET:.3g} ohm/sq)", flush=True)
    assert capacitance == pytest.approx(200 * FF, rel=1e-6, abs=0)
    assert resistance == pytest.approx(1000 * OHM)


def test_buffered_path_1000um_fanout_10_segment():
    # "Our standard two-finger inverter has (Cin + Cout) W = 4 fF and Rsw/W = 1,000 ohm."
    assert INVERTER_CIN + INVERTER_COUT == pytest.approx(4 * FF, rel=1e-6, abs=0)

    # "An FO = 10 for this inverter is a 20 fF capacitive load equivalent to a 100 um segment
    # of 0.2 um wide wire with a resistance of 100 ohm."
    load = 10 * INVERTER_CIN
    segment = load / WIRE_C
    resistance = SHEET * segment / PATH_WIDTH
    print(f"FO 10: {load / FF:.3g} fF, a {segment / UM:.4g} um segment of {resistance:.4g} ohm", flush=True)
    assert load == pytest.approx(20 * FF, rel=1e-6, abs=0)
    assert segment == pytest.approx(100 * UM)
    assert resistance == pytest.approx(100 * OHM)


def test_buffered_path_1000um_20_finger_driver():
    # ten standard inverters at the 100 um spacing, each driving its segment into the next inverter
    segment = 100 * UM
    stage = elmore_stage(INVERTER_R, INVERTER_COUT, SHEET * segment / PATH_WIDTH, WIRE_C * segment, INVERTER_CIN)
    buffered = 10 * stage

    # "drive the 1,000 um segment of wire with a single large 20-finger inverter. With Rsw/W = 100 ohm"
    # The chapter gives no Cout for it. It is inferred as 20 fF from Cout of 1 fF/um (Section 2.4.3) and
    # W = 20 um (Section 2.4.4), and the far-end load as one standard inverter's Cin of 2.0 fF.
    length = 1000 * UM
    single = elmore_stage(100 * OHM, 10 * INVERTER_COUT, SHEET * length / PATH_WIDTH, WIRE_C * length,
                          INVERTER_CIN)

    # "This buffer will actually deliver the signal to the far end of the line >2x faster"; 2.03 is this
    # computation's own figure, kept to catch a change in the inputs above
    print(f"1000 um: ten stages of {stage / PS:.4g} ps = {buffered / PS:.4g} ps, 20-finger driver "
          f"{single / PS:.4g} ps, {buffered / single:.3f} times as fast", flush=True)
    assert stage == pytest.approx(25.2 * PS, rel=1e-6, abs=0)
    assert single == pytest.approx(124.2 * PS, rel=1e-6, abs=0)
    assert buffered / single > 2
    assert round(buffered / single, 2) == 2.03
