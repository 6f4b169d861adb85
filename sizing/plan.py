# Sizing plan and reasons

from dataclasses import dataclass, field

# Corner the sizes are chosen at
NOMINAL = "tt"

PLAN = {
    # currents
    "i_ref": 20e-6,
    "i_unit": 10e-6,
    "i_zero": 80e-6,
    "i_feed": 80e-6,
    "i_ota": 40e-6,
    "k_ratio": 4,

    # operating point at tt
    "vx0": 0.073,
    "weight_cm": 0.6,
    "weight_full": 0.3,
    "v_out_cm": 0.35,

    # nbias unit and the reference cascode over it
    "unit_l": 2.0e-6,
    "unit_gm_id": 22,
    "unit_fingers": 8,
    "ref_cascode_l": 1.0e-6,
    "ref_cascode_gm_id": 22,
    "ref_cascode_fingers": 4,
    "filter_r": 5e3,
    "filter_width": 0.5e-6,

    # triode unit, length set by the per-instance length draw
    "triode_area": 2.5e-12,
    "triode_units": 4,
    "triode_fingers": 1,
    "length_error": 0.0025,

    # cascode
    "cascode_l": 0.5e-6,
    "cascode_gm_id": 17,
    "cascode_units": 4,
    "cascode_fingers": 4,

    # weight pair and its PMOS mirrors, with the least dI/I0 at full weight over the corners
    "swing": 0.6,
    "weight_l": 1.0e-6,
    "weight_gm_id": 18,
    "weight_units": 2,
    "weight_fingers": 8,
    "rs_width": 1e-6,
    "weight_mirror_l": 1.0e-6,
    "weight_mirror_finger": 10e-6,
    "weight_mirror_widths": (20e-6, 40e-6, 60e-6, 80e-6, 100e-6, 120e-6),
    "weight_gm_gds": 5.0,
    "c_g": 0.6e-12,

    # bias replica and OTA
    "feed_l": 2.0e-6,
    "feed_gm_id": 8.4,
    "feed_fingers": 8,
    "diode_gm_id": 25.2,
    "diode_fingers": 32,
    "rd_width": 2e-6,
    "ota_input_l": 2.0e-6,
    "ota_input_gm_id": 18.3,
    "ota_input_fingers": 8,
    "ota_load_l": 0.5e-6,
    "ota_load_gm_id": 7.5,
    "ota_load_fingers": 1,
    "c_vcm": 1.35e-12,

    # output mirror and loads
    "mirror_gm_id": 6.9,
    "mirror_area": 47e-12,
    "mirror_units": 8,
    "mirror_fingers": 4,
    "gate_resistor_gm": 1.4,
    "gate_resistor_width": 2e-6,
    "load_width": 4e-6,

    # input network
    "c_couple": 1e-12,
    "r_bias": 200e3,
    "rhigh_width": 0.5e-6,

    # bench
    "r_source": 100.0,
    "c_load": 200e-15,
    "data_pp": 0.3,
    "f_gain": 10e6,

    # drawing grids and the tolerance within which a drawn size counts as the tables' own
    "width_step_small": 0.05e-6,
    "width_step_large": 0.5e-6,
    "length_step": 0.05e-6,
    "resistor_step": 0.1e-6,
    "cap_step": 0.1e-6,
    "tolerance": 0.05,
}

# Whole-tap schematic at tt, set against the tables at the end. Every figure is from the breakdown
# bench of crossings/crossings.toml at tt (--schematic, full weight) except the supply current,
# from the power bench of signoff/tap.toml at tt (zero weight), and the bandwidth, from its ac bench at tt.
SCHEMATIC = {
    "vcm": 0.540,
    "vx0": 0.0732,
    "d": 0.185,
    "feed_bottom_ratio": 1.0031,
    "feed_ratio": 1.0074,
    "ref_vds": 0.236,
    "feed_vds": 0.240,
    "swing": 0.566,
    "vx_split": 0.1136,
    "i_side": 0.654e-3,
    "v_out": 0.328,
    "a_in": 0.795,
    "i_supply": 3.21e-3,
    "gain": 0.869,
    "f_3db": 856e6,
}

# Kit mismatch draws of one instance: threshold (V um), current factor (um), width and length (m)
MISMATCH = {
    "nmos": {"vt": 3.9e-3, "beta": 0.005, "dw": 4e-9, "dl": 2e-9},
    "pmos": {"vt": 2.2e-3, "beta": 0.0033, "dw": 4e-9, "dl": 2e-9},
}

# Kit rppd and rhigh: sheet (ohm/sq) by corner, end resistance (ohm m), width bias (m),
# body and end temperature coefficients about 27 C. The kit applies the width bias twice,
# once in the subcircuit and again as the model's xw, and ngspice simulates both.
RESISTORS = {
    "rppd": {"sheet": {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}, "end": 35e-6, "dw": 0.006e-6,
             "tc": (170e-6, 0.4e-6), "tc_end": (-950e-6, 0.0)},
    "rhigh": {"sheet": {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}, "end": 80e-6, "dw": -0.04e-6,
              "tc": (-2300e-6, 2.1e-6), "tc_end": (-2300e-6, 2.1e-6)},
}
TNOM = 27.0

# Share of a saturated channel's charge that goes to the drain
PARTITION = 0.4

# Kit cap_cmim: area (F/um2) by corner and edge (F/um)
CMIM = {"area": {"typ": 1.5e-15, "wcs": 1.65e-15, "bcs": 1.35e-15}, "edge": 40e-18}


def units(prefix, suffixes):
    return [f"{prefix}{suffix}" for suffix in suffixes]


@dataclass
class Transistors:
    cell: str
    names: str
    devices: list
    reason: str
    triode: bool = False
    # Device named in the figures table, the first of names by default
    shown: str = ""


@dataclass
class Passives:
    cell: str
    names: str
    instances: list
    reason: str
    # Units of each side's network, keyed by the net it drives against vss
    sides: dict = field(default_factory=dict)


# Unit resistors of each load, from its output to vss
LOAD_SIDES = {"outp": units("XRLP", "1234"), "outn": units("XRLN", "1234")}

# Device groups as drawn, each with the reason for its size. Every transistor group lists the
# unit instances of each of its devices.
GROUPS = {
    # tap_input
    "c_in": Passives("tap_input", "Cinp Cinn", ["XCinp", "XCinn"], "AC coupling, 1 pF"),
    "r_in": Passives("tap_input", "Rinp Rinn", ["XRinp", "XRinn"],
                     "bias to the data common mode, meant as 200 kohm, but the drawn length leaves out "
                     "the kit's width loss"),

    # tap_core
    "triode": Transistors("tap_core", "MT1a MT1b MT2a MT2b",
                          [units(f"XMT{side}", "1234") for side in ("1a", "1b", "2a", "2b")],
                          "2.5 um2 a unit for offset, Vx0 near 73 mV at I0, L for the 2 nm length draw", triode=True),
    "cascode": Transistors("tap_core", "MC1a MC1b MC2a MC2b",
                           [units(f"XMC{side}", "1234") for side in ("1a", "1b", "2a", "2b")],
                           "weak inversion holds Vx against the triode gds, narrower than 60u for the pp pole, L 0.5 for low DIBL"),
    "replica_triode": Transistors("tap_core", "MTR1 MTR2", [["XMTR1"], ["XMTR2"]],
                                  "one triode unit, K = 4 keeps the weight path matched to the core", triode=True),
    "replica_cascode": Transistors("tap_core", "MCR1 MCR2", [["XMCR1"], ["XMCR2"]],
                                   "one cascode unit at the core's current density"),
    "pair": Transistors("tap_core", "MW1 MW2", [units("XMW1", "ab"), units("XMW2", "ab")],
                        "narrow, so its compression at full weight offsets the replica's expansion (INL)"),
    "rs": Passives("tap_core", "RS", ["XRS"], "dI/I0 of 0.57 at full weight at tt, 0.47 to 0.67 over the corners"),
    "tails": Transistors("tap_core", "MN1 MN2", [units("XMN1", "abcdefgh"), units("XMN2", "abcdefgh")],
                         "iref unit, long L for output resistance at Vds near 0.1 to 0.17 V", shown="MN2"),
    "weight_diode": Transistors("tap_core", "MPW1 MPW2", [["XMPW1"], ["XMPW2"]],
                                "L 1 so the copy holds as g1 moves with vdd, wide for a low Vsg at 1.08 V"),
    "weight_copy": Transistors("tap_core", "MPR1 MPR2", [["XMPR1"], ["XMPR2"]],
                               "as MPW1, 1:1 into the replica stacks"),
    "c_g": Passives("tap_core", "Cg1 Cg2", ["XCg1", "XCg2"], "0.6 pF holds g1 against the cascodes' Cgs"),

    # tap_bias
    "ref_cascode": Transistors("tap_bias", "MNC", [units("XMNC", "12")],
                               "cascode unit, 10 uA, its gate one Vgs above nref so the feed copies the reference "
                               "at its own Vds"),
    "unit_diode": Transistors("tap_bias", "MNB", [units("XMNB", "12")],
                              "10 uA unit in weak inversion, Vgs near the tails' Vds"),
    "r_filter": Passives("tap_bias", "RNB", ["XRNB"], "5.2 kohm, keeps iref noise and kicks off the tails"),
    "feed": Transistors("tap_bias", "MNR", [units("XMNR", "12345678")],
                        "iref unit, 8 units for 80 uA, cascoded so its drain voltage does not reach the copy"),
    "feed_cascode": Transistors("tap_bias", "MNF", [units("XMNF", "12345678")],
                                "as MNC1, 8 units at its current density"),
    "feed_diode": Transistors("tap_bias", "MPB", [units("XMPB", "1234")],
                              "long L, within 2% over the 0.24 V of vdd that the copy sees"),
    "feed_copy": Transistors("tap_bias", "MPT", [units("XMPT", "1234")], "as MPB, into the stack top"),
    "diode": Transistors("tap_bias", "MD", [["XMD"]],
                         "deep weak inversion at 80 uA, so Vgs - Vt is small beside I RD"),
    "rd": Passives("tap_bias", "RD", ["XRD"], "with the wide diode near threshold, RD sets most of D = Vov - Vx0"),
    "replica": Transistors("tap_bias", "MR", [["XMR"]], "one core triode unit at the core's current density",
                           triode=True),
    "ota_tail": Transistors("tap_bias", "MA5", [units("XMA5", "abcd")], "iref unit, 4 units for 40 uA"),
    "ota_pair": Transistors("tap_bias", "MA1 MA2", [units("XMA1", "ab"), units("XMA2", "ab")],
                            "long L for a low threshold at a 0.56 V input, tail near 0.2 V"),
    "ota_load": Transistors("tap_bias", "MA3 MA4", [["XMA3"], ["XMA4"]],
                            "mirror load, Vsd headroom above vcm at 1.08 V", shown="MA4"),
    "c_vcm": Passives("tap_bias", "Cvcm", ["XCvcm"], "1.35 pF, dominant pole of the loop, 88 deg of margin"),

    # tap_mirror
    "mirror_diode": Transistors("tap_mirror", "MDP MDN", [units("XMDP", "12345678"), units("XMDN", "12345678")],
                                "gm/ID 6.9 for headroom, 47 um2 for the pair offset"),
    "mirror_output": Transistors("tap_mirror", "MOP MON", [units("XMOP", "12345678"), units("XMON", "12345678")],
                                 "same as the diode units for a 1:1 ratio"),
    "r_gate": Passives("tap_mirror", "RGP RGN", ["XRGP", "XRGN"],
                       "1.4/gm, flattest pp transfer, peaking under 0.5 dB"),
    "load": Passives("tap_mirror", "RLP RLN", LOAD_SIDES["outp"] + LOAD_SIDES["outn"],
                     "0.35 V common mode, four units for 0.15% sigma", sides=LOAD_SIDES),
}
