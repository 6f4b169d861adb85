"""Loop gain by Tian's method."""

import numpy as np

from measure import MeasureError
from measure.ac import check_sweep


def return_ratio(v_driver, v_load, i_probe):
    """Return ratio T from the two AC runs of a Tian probe, where 1 + T = 0 marks instability.

    The loop runs from the driver node vcm to the load node vrg. In the bench the wire between
    them is replaced by a series voltage source and a shunt current source, which carry no DC,
    so the operating point stays that of the closed loop:

        Vtian vrg vcm DC 0 AC 1
        Itian 0 vrg DC 0 AC 0

    The first AC run injects 1 V with Vtian. The second injects 1 A into vrg with Itian. The
    deck writes one raw file, bias_loop.raw, with the frequency scale and three vectors. The
    plot names ac1 and ac2 hold only if these are the deck's first two AC runs, and the sweep
    must start low enough to show the loop's DC gain:

        .control
        set num_threads=1
        ac dec 20 10 10g
        alter vtian acmag=0
        alter itian acmag=1
        ac dec 20 10 10g
        let tian_vdrv = ac1.v(vcm)
        let tian_vload = ac1.v(vrg)
        let tian_iprobe = ac2.i(vtian)
        write bias_loop.raw tian_vdrv tian_vload tian_iprobe
        .endc

    With voltage injection Tv = -v(vcm) / v(vrg). With current injection, i(vtian) flows into
    the driver side and 1 - i(vtian) into the load side, and Ti is their ratio. Then
    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds for a loading driver and load on both sides.
    """
    v_driver, v_load, i_probe = (np.asarray(vector, dtype=complex) for vector in (v_driver, v_load, i_probe))

    # Check that the first run injected exactly 1 V
    if np.max(np.abs(v_load - v_driver - 1)) > 1e-6:
        raise MeasureError("v(vrg) - v(vcm) of the voltage-injection run is not 1 V, so the probe or the runs differ from the expected ones")

    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -v_driver / v_load
        current_ratio = i_probe / (1 - i_probe)
        ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("the probe vectors give no finite return ratio at some frequency")
    return ratio


def loop_figures(frequency, ratio):
    """Unity-gain frequency, phase margin and loop gain at the lowest frequency of a return ratio.

    The phase is unwrapped and shifted by whole turns to lie within -270 to +90 deg at the lowest
    frequency, so a loop with positive feedback at DC starts near -180 deg. The margin is
    180 deg plus the phase at each crossing of unit magnitude, and the smallest one is reported.
    The unity-gain frequency is the first crossing from above.
    """
    frequency = check_sweep(frequency)
    ratio = np.asarray(ratio, dtype=complex)
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasureError("the return ratio is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it never crosses 1 from above")

    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)

    # Locate every crossing of unit magnitude
    level, log_f = np.log10(magnitude), np.log10(frequency)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if crossings.size == 0:
        raise MeasureError(f"the loop gain never falls to 1 within the sweep, which ends at {frequency[-1] / 1e6:g} MHz")
    margins, unity = [], None
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        log_cross = log_f[index] + share * (log_f[index + 1] - log_f[index])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
        if unity is None and level[index] > 0:
            unity = 10 ** log_cross

    return {"pm_deg": float(min(margins)), "ugf_mhz": unity / 1e6, "dc_loop_gain_db": float(20 * level[0])}


def bias_loop_figures(frequency, v_driver, v_load, i_probe):
    return loop_figures(frequency, return_ratio(v_driver, v_load, i_probe))
