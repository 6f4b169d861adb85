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
    "vx0": 0.062,
    "weight_cm": 0.6,
    "weight_full": 0.3,
    "v_out_cm": 0.35,

    # nbias unit
    "unit_l": 1.0e-6,
    "unit_gm_id": 18,
    "unit_fingers": 2,
    "filter_r": 5e3,
    "filter_width": 0.5e-6,

    # triode unit, length set by the per-instance length draw
    "triode_area": 2.3e-12,
    "triode_units": 4,
    "triode_fingers": 1,
    "length_error": 0.003,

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
    "weight_mirror_l": 0.5e-6,
    "weight_mirror_finger": 10e-6,
    "weight_mirror_widths": (10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6),
    "weight_gm_gds": 5.0,
    "c_g": 0.6e-12,

    # bias replica and OTA
    "feed_l": 0.5e-6,
    "feed_gm_id": 5.6,
    "feed_fingers": 2,
    "diode_gm_id": 18,
    "diode_fingers": 8,
    "rd_width": 2e-6,
    "ota_input_l": 1.0e-6,
    "ota_input_gm_id": 14.8,
    "ota_input_fingers": 2,
    "ota_load_l": 0.5e-6,
    "ota_load_gm_id": 7.8,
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

# Whole-tap schematic at tt, set against the tables at the end
SCHEMATIC = {
    "vcm": 0.559,
    "vx0": 0.062,
    "vx1": 0.110,
    "vx2": 0.016,
    "v_out": 0.35,
    "i_supply": 3.4e-3,
    "gain": 0.84,
    "f_3db": 928e6,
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
                          "Kt 28 mA/V2 per device at 2.3 um2 a unit, L for the 2 nm length draw", triode=True),
    "cascode": Transistors("tap_core", "MC1a MC1b MC2a MC2b",
                           [units(f"XMC{side}", "1234") for side in ("1a", "1b", "2a", "2b")],
                           "gm/ID near 17 holds Vx against the triode gds, L 0.5 for low DIBL"),
    "replica_triode": Transistors("tap_core", "MTR1 MTR2", [["XMTR1"], ["XMTR2"]],
                                  "one triode unit, K = 4 keeps the weight path matched to the core", triode=True),
    "replica_cascode": Transistors("tap_core", "MCR1 MCR2", [["XMCR1"], ["XMCR2"]],
                                   "one cascode unit at the core's current density"),
    "pair": Transistors("tap_core", "MW1 MW2", [units("XMW1", "ab"), units("XMW2", "ab")],
                        "long L for a low threshold, weak inversion keeps 2/gm under RS"),
    "rs": Passives("tap_core", "RS", ["XRS"], "dI/I0 near 0.6 at full weight"),
    "tails": Transistors("tap_core", "MN1 MN2", [units("XMN1", "abcdefgh"), units("XMN2", "abcdefgh")],
                         "iref unit, L 1 for output resistance at Vds near 0.15 V", shown="MN2"),
    "weight_diode": Transistors("tap_core", "MPW1 MPW2", [["XMPW1"], ["XMPW2"]],
                                "wide for a low Vsg, keeps the weight pair saturated at 1.08 V"),
    "weight_copy": Transistors("tap_core", "MPR1 MPR2", [["XMPR1"], ["XMPR2"]],
                               "as MPW1, 1:1 into the replica stacks"),
    "c_g": Passives("tap_core", "Cg1 Cg2", ["XCg1", "XCg2"], "0.6 pF holds g1 against the cascodes' Cgs"),

    # tap_bias
    "unit_diode": Transistors("tap_bias", "MNB", [units("XMNB", "12")],
                              "iref diode, long L so the tails copy it at low Vds"),
    "r_filter": Passives("tap_bias", "RNB", ["XRNB"], "nbias filter, keeps iref noise off the tails"),
    "feed": Transistors("tap_bias", "MNR", [units("XMNR", "12345678")], "I0 = 4 iref for the replica stack"),
    "feed_diode": Transistors("tap_bias", "MPB", [["XMPB"]], "PMOS mirror of the stack feed"),
    "feed_copy": Transistors("tap_bias", "MPT", [["XMPT"]], "as MPB, into the stack top"),
    "diode": Transistors("tap_bias", "MD", [["XMD"]], "wide diode in weak inversion at the triode's L"),
    "rd": Passives("tap_bias", "RD", ["XRD"], "sets D and the replica Vx0"),
    "replica": Transistors("tap_bias", "MR", [["XMR"]], "one triode unit, gate on vrg", triode=True),
    "ota_tail": Transistors("tap_bias", "MA5", [units("XMA5", "abcd")], "OTA tail, 2 iref"),
    "ota_pair": Transistors("tap_bias", "MA1 MA2", [["XMA1"], ["XMA2"]],
                            "long L for a low threshold at a 0.6 V input"),
    "ota_load": Transistors("tap_bias", "MA3 MA4", [["XMA3"], ["XMA4"]], "PMOS mirror load", shown="MA4"),
    "c_vcm": Passives("tap_bias", "Cvcm", ["XCvcm"], "vcm decoupling, the loop's dominant pole"),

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
