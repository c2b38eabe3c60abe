"""Known-answer tests of the modes bench, on synthetic netlists and waves."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import modes  # noqa: E402
from runner import BenchError  # noqa: E402

F0 = 2.4e9
T0 = 1 / F0

TOP = """.subckt thawstack_pa RFIN RFOUT VDD VSS IREF EN LP lscale=1
XMI RFIN G VSSI pa_match_in
XCORE G VB X D VG2 VR VSSI VSSC IREF VDDI EN LP pa_core
LVDD VDD VDDI {0.5n*lscale}
LGND VSSI VSS {0.2n*lscale}
.ends thawstack_pa
"""

LEAVES = """.subckt pa_match_in RFIN G VSS
XSW G G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt pa_cs_lv G VB X VSS
XM1A X G VSS VSS sg13_lv_nmos w=70u l=0.13u ng=7 m=1
XM1B X G VSS VSS sg13_lv_nmos w=70u l=0.13u ng=7 m=1
XRG G VB VSS rppd w=5u l=3.6u m=1 b=0
.ends
.subckt pa_cg_hv X D VG2 VR VSS VSSC
XM2A D VG2 X VSS sg13_hv_nmos w=300u l=0.45u ng=30 m=1
XR1 VR VG2 VSS rsil w=4u l=4u m=1 b=0
.ends
.subckt pa_bias IREF VB VR VDD VSS EN LP
XMPS VR PG VDD VDD sg13_lv_pmos w=6750u l=1u ng=225 m=1
XMCAS PG IREF CM VSS sg13_hv_nmos w=100u
+ l=0.45u ng=4 m=1
XMOFF PG EN VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1 m=1
.ends
"""

CORE = """.subckt pa_core G VB X D VG2 VR VSS VSSC IREF VDD EN LP
XCS G VB X VSS pa_cs_lv
XCG X D VG2 VR VSS VSSC pa_cg_hv
XBIAS IREF VB VR VDD VSS EN LP pa_bias
.ends pa_core
"""

# The drawn core as the extraction gives it: flat, INSTANCE_DEVICE names, M1's two units joined into
# one line with m = 2, a dummy finger beside MPS, and the terminals of some devices swapped.
EXTRACTED = """.subckt pa_core G VB X D VG2 VR VSS VSSC IREF VDD EN LP
XCS_XM1A VSS G X VSS sg13_lv_nmos w=70u ng=7 ad=1e-11 l=0.13u pre_layout=0 m=2
XCG_XM2A D VG2 X VSS sg13_hv_nmos w=300u ng=30 l=0.45u pre_layout=0 m=1
XBIAS_XMPS VDD XBIAS_XMPS_G VR VDD sg13_lv_pmos w=6750u ng=225 l=1u m=1
XBIAS_XMPS_2 VDD VDD VDD VDD sg13_lv_pmos w=30u ng=1 l=1u m=1
XBIAS_XMCAS XBIAS_XMCAS_S IREF XBIAS_XMPS_G VSS sg13_hv_nmos w=100u ng=4 l=0.45u m=1
XBIAS_XMOFF VDD EN XBIAS_XMPS_G VDD sg13_hv_pmos w=10u ng=1 l=0.45u m=1
.ends
"""


def by_name(devices):
    return {device.name: device for device in devices}


# ---- devices ----------------------------------------------------------------------------------

def test_core_devices_walk_the_hierarchy():
    found = by_name(modes.core_devices(TOP, LEAVES, CORE))
    assert sorted(found) == ["xpa.xcore.xbias.xmcas", "xpa.xcore.xbias.xmoff", "xpa.xcore.xbias.xmps",
                             "xpa.xcore.xcg.xm2a", "xpa.xcore.xcs.xm1a", "xpa.xcore.xcs.xm1b"]
    assert found["xpa.xcore.xcs.xm1a"].nodes == {"d": "xpa.x", "g": "xpa.g", "s": "xpa.vssi", "b": "xpa.vssi"}
    assert found["xpa.xcore.xbias.xmps"].nodes == {"d": "xpa.vr", "g": "xpa.xcore.xbias.pg", "s": "xpa.vddi",
                                                  "b": "xpa.vddi"}
    assert found["xpa.xcore.xbias.xmcas"].nodes["g"] == "iref"
    assert (found["xpa.xcore.xbias.xmps"].oxide, found["xpa.xcore.xbias.xmps"].rating) == ("lv", 1.2)
    assert (found["xpa.xcore.xcg.xm2a"].oxide, found["xpa.xcore.xcg.xm2a"].rating) == ("hv", 3.3)
    assert found["xpa.xcore.xbias.xmoff"].nodes["g"] == "en"
    assert found["xpa.xcore.xbias.xmcas"].sizes == {"w": pytest.approx(100e-6), "l": pytest.approx(0.45e-6),
                                                   "ng": 4.0, "m": 1.0}


def test_core_devices_leave_out_the_matches():
    assert not [d for d in modes.core_devices(TOP, LEAVES, CORE) if ".xmi." in d.name]


def test_flat_extracted_core():
    flat = """.subckt pa_core G VB X D VG2 VR VSS VSSC IREF VDD EN LP
X0 X G VSS VSS sg13_lv_nmos w=700u l=0.13u ng=70
X1 D VG2 X VSS sg13_hv_nmos w=300u l=0.45u ng=30
X2 VR a_12_34# VDD VDD sg13_hv_pmos w=100u l=0.5u
.ends
"""
    found = by_name(modes.core_devices(TOP, LEAVES, flat))
    assert sorted(found) == ["xpa.xcore.x0", "xpa.xcore.x1", "xpa.xcore.x2"]
    assert found["xpa.xcore.x2"].nodes["g"] == "xpa.xcore.a_12_34#"
    assert found["xpa.xcore.x2"].oxide == "hv"


def test_ground_and_rail_pins(monkeypatch):
    top = """.subckt thawstack_pa RFIN RFOUT VDD VSS IREF EN LP lscale=1
XCORE G VB X D VG2 VR VSS VSSC IREF VDD EN LP pa_core
.ends
.subckt pa_core G VB X D VG2 VR VSS VSSC IREF VDD EN LP
XSW VB EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XLP VB LP VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
"""
    found = by_name(modes.core_devices(top))
    assert found["xpa.xcore.xsw"].nodes == {"d": "xpa.vb", "g": "en", "s": "0", "b": "0"}
    assert found["xpa.xcore.xlp"].nodes["s"] == "vdd"
    assert "v(0)" not in modes.probes(found.values())


def test_seven_pins():
    assert modes.PINS == ["rfin", "rfout", "vdd", "0", "iref", "en", "lp"]


def test_pin_count_must_match():
    five = TOP.replace("IREF EN LP lscale=1", "IREF lscale=1")
    with pytest.raises(BenchError, match="ports"):
        modes.core_devices(five, LEAVES, CORE)


def test_missing_oxide_fails():
    only_lv = TOP + LEAVES.replace("sg13_hv_nmos", "sg13_lv_nmos").replace("sg13_hv_pmos", "sg13_lv_pmos") + CORE
    with pytest.raises(BenchError, match="no hv MOS"):
        modes.core_devices(only_lv)


def test_missing_amplifier_fails():
    with pytest.raises(BenchError, match="thawstack_pa"):
        modes.core_devices(LEAVES)


def test_amplifier_line_uses_the_pins():
    text = modes.amplifier("0", "{lp*vdd}")
    assert "ven en 0 0\n" in text and "vlp lp 0 {lp*vdd}\n" in text
    assert f"xpa {' '.join(modes.PINS)} thawstack_pa lscale={{lscale}}" in text


def test_amplifier_ground_node():
    text = modes.amplifier("0", "0", ground="vss")
    assert "xpa rfin rfout vdd vss iref en lp thawstack_pa" in text


def test_reference_absent_is_open():
    assert "iref " not in modes.reference([]).lower().replace("* iref", "")
    assert "iref vref iref 1.000000e-04" in modes.reference()
    assert "vref vref 0 {vdd}" in modes.reference()


# ---- every schematic device found --------------------------------------------------------------

def test_sizes_read_the_numbers():
    assert modes.sizes({"w": "6u", "l": "0.13u"}) == {"w": pytest.approx(6e-6), "l": pytest.approx(0.13e-6),
                                                      "ng": 1.0, "m": 1.0}
    assert modes.sizes({"w": "0.0003", "ng": "30", "m": "10"})["m"] == 10.0
    with pytest.raises(BenchError, match="no SPICE number"):
        modes.sizes({"w": "{wunit}"})


def test_schematic_devices_of_the_leaves():
    expected = modes.schematic_devices(CORE, LEAVES)
    assert sorted(expected) == [("xbias", "xmcas"), ("xbias", "xmoff"), ("xbias", "xmps"), ("xcg", "xm2a"),
                                ("xcs", "xm1a"), ("xcs", "xm1b")]
    model, size = expected[("xbias", "xmcas")]
    assert model == "sg13_hv_nmos" and size["ng"] == 4.0 and size["l"] == pytest.approx(0.45e-6)


def test_schematic_devices_need_every_leaf():
    with pytest.raises(BenchError, match="defines it"):
        modes.schematic_devices(CORE, LEAVES.split(".subckt pa_bias")[0])


def test_schematic_core_found_whole():
    devices = modes.core_devices(TOP, LEAVES, CORE)
    assert modes.check_found(devices, modes.schematic_devices(CORE, LEAVES)) == []


def test_extracted_core_found_with_joined_units():
    devices = modes.core_devices(TOP, LEAVES, EXTRACTED)
    extra = modes.check_found(devices, modes.schematic_devices(CORE, LEAVES))
    assert [d.name for d in extra] == ["xpa.xcore.xbias_xmps_2"]
    found = by_name(devices)
    assert found["xpa.xcore.xcs_xm1a"].sizes["m"] == 2.0
    assert found["xpa.xcore.xbias_xmoff"].nodes == {"d": "xpa.vddi", "g": "en", "s": "xpa.xcore.xbias_xmps_g",
                                                   "b": "xpa.vddi"}


def test_extracted_core_missing_a_device_fails():
    without = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("XBIAS_XMOFF ")) + "\n"
    devices = modes.core_devices(TOP, LEAVES, without)
    with pytest.raises(BenchError, match="xmoff .*m = 1 on the schematic and m = 0"):
        modes.check_found(devices, modes.schematic_devices(CORE, LEAVES))


def test_extracted_core_missing_a_unit_fails():
    devices = modes.core_devices(TOP, LEAVES, EXTRACTED.replace("pre_layout=0 m=2", "pre_layout=0 m=1"))
    with pytest.raises(BenchError, match="xm1a, xm1b .*m = 2 on the schematic and m = 1"):
        modes.check_found(devices, modes.schematic_devices(CORE, LEAVES))


def test_extracted_core_with_other_sizes_fails():
    devices = modes.core_devices(TOP, LEAVES, EXTRACTED.replace("w=10u ng=1 l=0.45u", "w=20u ng=2 l=0.45u"))
    with pytest.raises(BenchError, match="xbias_xmoff is sg13_hv_pmos w=20u"):
        modes.check_found(devices, modes.schematic_devices(CORE, LEAVES))


def test_extracted_core_with_another_model_fails():
    devices = modes.core_devices(TOP, LEAVES, EXTRACTED.replace("XBIAS_XMOFF VDD EN XBIAS_XMPS_G VDD sg13_hv_pmos",
                                                                "XBIAS_XMOFF VDD EN XBIAS_XMPS_G VDD sg13_lv_pmos"))
    with pytest.raises(BenchError, match="xbias_xmoff is sg13_lv_pmos"):
        modes.check_found(devices, modes.schematic_devices(CORE, LEAVES))


def test_project_schematic_is_read():
    expected = modes.schematic_reference()
    assert ("xbias", "xmclamp") in expected and ("xcs", "xm1j") in expected
    assert {model for model, _ in expected.values()} >= {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos"}


# ---- peaks ------------------------------------------------------------------------------------

def test_device_peaks_and_worst():
    devices = [d for d in modes.core_devices(TOP, LEAVES, CORE) if not d.name.endswith("xmoff")]
    t = np.linspace(0, 10 * T0, 2001)
    rf = np.sin(2 * np.pi * F0 * t)
    wave = {"time": t, "v(xpa.x)": 0.7 + 0.3 * rf, "v(xpa.g)": 0.6 - 0.45 * rf, "v(xpa.vssi)": 0.0 * t,
            "v(xpa.d)": 1.9 + 1.5 * rf, "v(xpa.vg2)": 1.5 + 0 * t, "v(xpa.vr)": 1.5 + 0 * t,
            "v(xpa.xcore.xbias.pg)": 1.78 + 0 * t, "v(xpa.vddi)": 1.98 + 0 * t, "v(iref)": 0.9 + 0 * t,
            "v(xpa.xcore.xbias.cm)": 0.3 + 0 * t}
    assert set(modes.probes(devices)) == {key for key in wave if key != "time"}
    peaks = modes.device_peaks(wave, devices)
    m1 = peaks["xpa.xcore.xcs.xm1a"]
    assert m1["vds"] == pytest.approx(1.0, abs=1e-4)
    assert m1["vgs"] == pytest.approx(1.05, abs=1e-4)
    assert m1["vgd"] == pytest.approx(0.85, abs=1e-4)
    assert peaks["xpa.xcore.xcg.xm2a"]["vds"] == pytest.approx(2.4, abs=1e-4)
    assert peaks["xpa.xcore.xcg.xm2a"]["vgd"] == pytest.approx(1.9, abs=1e-4)
    assert peaks["xpa.xcore.xbias.xmps"]["vds"] == pytest.approx(0.48, abs=1e-9)
    figures = modes.judge("case", devices, peaks)
    assert figures["case_lv_peak_v"] == pytest.approx(1.05, abs=1e-4)
    assert figures["case_hv_peak_v"] == pytest.approx(2.4, abs=1e-4)
    assert figures["case_worst_rating_pct"] == pytest.approx(100 * 1.05 / 1.2, abs=1e-2)


def test_judge_names_the_worst_device(capsys):
    devices = modes.core_devices(TOP, LEAVES, CORE)
    peaks = {d.name: {"vds": 0.1, "vgs": 0.1, "vgd": 0.1} for d in devices}
    peaks["xpa.xcore.xbias.xmps"] = {"vds": 1.98, "vgs": 0.2, "vgd": 1.76}
    peaks["xpa.xcore.xcg.xm2a"] = {"vds": 3.0, "vgs": 0.1, "vgd": 3.1}
    figures = modes.judge("power_up_1us", devices, peaks)
    out = capsys.readouterr().out
    assert "worst device xpa.xcore.xbias.xmps (sg13_lv_pmos): abs(Vds) 1.9800 V against 1.2 V" in out
    assert sum(line.startswith("# power_up_1us: xpa.") for line in out.splitlines()) == len(devices)
    assert figures["power_up_1us_worst_rating_pct"] == pytest.approx(165.0)


# ---- envelope and timing ----------------------------------------------------------------------

def uneven_time(t_stop, per_period=60, seed=3):
    rng = np.random.default_rng(seed)
    h = T0 / per_period * (1 + 0.6 * (rng.random(int(1.3 * t_stop / T0 * per_period) + 10) - 0.5))
    t = np.concatenate([[0.0], np.cumsum(h)])
    return np.append(t[t < t_stop], t_stop)


def test_envelope_of_a_steady_tone():
    t = uneven_time(100 * T0)
    ends, amplitude = modes.envelope(t, 0.2 * np.sin(2 * np.pi * F0 * t + 0.4), F0, 0.0, 100 * T0)
    assert len(ends) == 100 and ends[-1] == pytest.approx(100 * T0)
    assert np.allclose(amplitude, 0.2, rtol=2e-3)


def rising_and_falling(tau_on, tau_off, t_on, t_off, t_stop, amplitude=0.1):
    t = uneven_time(t_stop)
    a = np.where(t < t_on, 0.0, amplitude * (1 - np.exp(-(t - t_on) / tau_on)))
    a = np.where(t < t_off, a, a[np.searchsorted(t, t_off)] * np.exp(-(t - t_off) / tau_off))
    return t, a * np.sin(2 * np.pi * F0 * t)


def test_turn_on_and_turn_off_times():
    tau_on, tau_off, t_on, t_off, t_stop = 20e-9, 10e-9, 50e-9, 450e-9, 700e-9
    t, v = rising_and_falling(tau_on, tau_off, t_on, t_off, t_stop)
    ends, amplitude = modes.envelope(t, v, F0, 0.0, t_stop)
    on = ends <= t_off
    settled = modes.settled_amplitude(ends[on], amplitude[on], t_off)
    assert settled == pytest.approx(0.1, rel=3e-3)
    on_time = modes.turn_on_time(ends[on], amplitude[on], t_on, settled)
    off_time = modes.turn_off_time(ends[~on], amplitude[~on], t_off, settled)
    # within 0.5 dB: 1 - exp(-t/tau) = 10^(-0.5/20); 40 dB below: exp(-t/tau) = 0.01
    assert on_time == pytest.approx(tau_on * np.log(1 / (1 - 10 ** (-0.5 / 20))), abs=1.5 * T0)
    assert off_time == pytest.approx(tau_off * np.log(100), abs=1.5 * T0)


def test_turn_off_that_never_happens_fails():
    t = uneven_time(300e-9)
    ends, amplitude = modes.envelope(t, 0.1 * np.sin(2 * np.pi * F0 * t), F0, 0.0, 300e-9)
    with pytest.raises(BenchError, match="still outside"):
        modes.turn_off_time(ends, amplitude, 100e-9, 0.1)


def test_envelope_already_settled_takes_one_period():
    t = uneven_time(300e-9)
    ends, amplitude = modes.envelope(t, 0.1 * np.sin(2 * np.pi * F0 * t), F0, 0.0, 300e-9)
    assert 0 < modes.turn_on_time(ends, amplitude, 100e-9, 0.1) <= T0 * 1.0001


def test_drifting_envelope_is_not_settled():
    t = uneven_time(400e-9)
    v = (0.1 + 0.1 * t / 400e-9) * np.sin(2 * np.pi * F0 * t)
    ends, amplitude = modes.envelope(t, v, F0, 0.0, 400e-9)
    with pytest.raises(BenchError, match="not settled"):
        modes.settled_amplitude(ends, amplitude, 400e-9)


def test_silent_output_is_refused():
    ends = np.arange(1, 1001) * T0
    with pytest.raises(BenchError, match="no signal"):
        modes.settled_amplitude(ends, np.zeros(1000), ends[-1])


def test_envelope_outside_the_data_fails():
    t = uneven_time(50 * T0)
    with pytest.raises(BenchError):
        modes.envelope(t, np.sin(2 * np.pi * F0 * t), F0, 0.0, 80 * T0)


def test_toggle_edges():
    expected = [(0.0, 1.98), (100e-9, 1.98), (101e-9, 0.0), (600e-9, 0.0), (601e-9, 1.98)]
    assert np.allclose(modes.toggle(0.0, 1.98, 100e-9, 600e-9), expected, rtol=1e-12, atol=0)


def test_lp_pin_follows_the_mode():
    class Mode:
        lp = 1
    assert modes.lp_pin(Mode()) == "{1*vdd}"


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-6, 1001)
    assert modes.window_mean(t, 2 * t / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5)
    with pytest.raises(BenchError, match="too few"):
        modes.window_mean(t, t, 0.5e-6, 0.5e-6 + 2e-9)


def test_bias_back_compares_before_and_end():
    t = np.linspace(0, 200 * T0, 40001)
    vssi = 0.01 * np.sin(2 * np.pi * F0 * t)
    wave = {"time": t, "v(xpa.vssi)": vssi, "v(xpa.vb)": vssi + np.where(t < 100 * T0, 0.54, 0.50),
            "v(xpa.vg2)": vssi + 1.3}
    back = modes.bias_back(wave, 50 * T0, 200 * T0)
    assert back["vb"] == (pytest.approx(0.54), pytest.approx(0.50))
    assert back["vg2"] == (pytest.approx(1.3), pytest.approx(1.3))


def test_change_sweep_is_part_of_the_stress_schedule():
    import stress
    levels = modes.CHANGE_SWEEP_DBM
    assert levels[0] == stress.SWEEP_DBM[0] and set(levels) <= set(stress.SWEEP_DBM)
    assert np.all(np.diff(levels[1:]) == 1.0)


def test_unknown_case_fails():
    with pytest.raises(BenchError, match="no case"):
        modes.main(["nonsense"])
