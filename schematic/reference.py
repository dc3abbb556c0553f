from xsch import Cell

UNIT_R_LENGTH = 95
REPLICA_UNITS = 6
PMOS_UNIT = (4, 2)
NMOS_UNIT = (4, 1)
CASCODE_BIAS = (0.42, 8)
MARGIN_UNITS = 6


def build():
    cell = Cell("reference", ["vdd", "vss", "en", "ibias_det", "ibias_ota", "vgate", "vcm", "ready"],
                "reference: beta multiplier, vgate driver, ready")

    def pmos_unit(name, drain, why="mirror unit, 0.5 uA"):
        cell.mos("pfet", name, drain, "p1", "vdd", "vdd", *PMOS_UNIT, why)

    def nmos_unit(name, drain, why="mirror unit, 0.5 uA"):
        cell.mos("nfet", name, drain, "n1", "vss", "vss", *NMOS_UNIT, why)

    # enable
    cell.mos("pfet", "ME1", "enb", "en", "vdd", "vdd", 0.42, 0.15, "minimum")
    cell.mos("nfet", "ME2", "enb", "en", "vss", "vss", 0.42, 0.15, "minimum")

    # core, 0.5 uA a branch
    # The NMOS cascodes hold both sides' drains at one level, since drain-induced
    # barrier lowering of the L = 1 units otherwise moved the current by 11% per volt
    # of supply (ff, 85 C), and ready could not tell a settled core from a rising supply.
    cell.mos("nfet", "MN1", "n1c", "n1", "vss", "vss", *NMOS_UNIT, "unit, moderate inversion")
    cell.mos("nfet", "MNC1", "n1", "nc", "n1c", "vss", *NMOS_UNIT, "cascode, as the unit")
    for unit in "ABCD":
        cell.mos("nfet", f"MN2{unit}", "p1c", "n1", "rs", "vss", *NMOS_UNIT, "four units, K = 4")
    cell.mos("nfet", "MNC2", "p1", "nc", "p1c", "vss", *NMOS_UNIT, "cascode, as MNC1")
    pmos_unit("MPB", "nc", "cascode bias, 0.5 uA")
    cell.mos("nfet", "MNB", "nc", "nc", "vss", "vss", *CASCODE_BIAS, "strong inversion, nc a Vov above n1")
    cell.res("res_high", "RC", "rs", "vss", "vss", 0.35, UNIT_R_LENGTH, "resistor unit, sets 0.5 uA")
    pmos_unit("MP1", "n1", "W/L 2, weak inversion for headroom at 1.62 V")
    cell.mos("pfet", "MP2", "p1", "p1", "vdd", "vdd", *PMOS_UNIT, "mirror unit")

    # start-up
    cell.mos("pfet", "MSU1", "su", "enb", "vdd", "vdd", 0.42, 1, "minimum")
    cell.mos("pfet", "MSU2", "cur", "vcm", "su", "vdd", 0.42, 20, "strong while vcm is low, under 0.1 uA once running")
    nmos_unit("MSD", "cur", "unit, holds cur low once running")
    cell.mos("nfet", "MST", "p1", "cur", "vss", "vss", 0.42, 8, "kicks p1 low while the core is off, long L keeps the kick small")

    # disable
    cell.mos("pfet", "MX1", "p1", "en", "vdd", "vdd", 0.42, 0.15, "PMOS mirrors off")
    cell.mos("nfet", "MX2", "n1", "enb", "vss", "vss", 0.42, 0.15, "NMOS mirrors off")
    cell.mos("nfet", "MX3", "cur", "enb", "vss", "vss", 0.42, 0.15, "start-up off")
    cell.mos("pfet", "MX4", "gp", "en", "vdd", "vdd", 0.42, 0.15, "output stage off")
    cell.mos("nfet", "MX5", "vgate", "enb", "vss", "vss", 0.42, 0.5, "discharges Cdec")
    cell.mos("nfet", "MX6", "vok", "enb", "vss", "vss", 0.42, 0.15, "keeps vok off mid-rail")

    # bias outputs, 1 uA each
    for prefix, net in (("MD", "ibias_det"), ("MO", "ibias_ota")):
        for index in (1, 2):
            pmos_unit(f"{prefix}{index}", net, "two mirror units")

    # detector replica, vcm = 0.3 V + detector Vgs
    pmos_unit("MR1", "vcm")
    cell.mos("nfet", "MR2", "vcm", "vcm", "s0", "s0", 4, 1.25, "detector replica, W 40 at 5 uA scaled to 0.5 uA")
    for index in range(REPLICA_UNITS):
        minus = "vss" if index == REPLICA_UNITS - 1 else f"s{index + 1}"
        cell.res("res_high", f"RR{index + 1}", f"s{index}", minus, "vss", 0.35, UNIT_R_LENGTH,
                 "six core units, source near 0.3 V")
    # vcm rises over about 2 us, so the start-up kick never reaches vgate
    cell.mim("CV1", "vcm", "vss", 22, 22, "1 pF")

    # vgate driver, PMOS output stage under an error amplifier
    cell.mos("pfet", "MF1", "vgate", "gp", "vdd", "vdd", 6, 0.5, "about 0.1 mA into Cdec at 1.62 V")
    nmos_unit("MF2", "vgate", "unit, output stage bias")
    # MF3 and RG load gp with about 1.6 Mohm, which keeps the gp pole well above the loop crossover with 100 pF.
    # RG also stops gp 0.5 to 0.9 V below its quiescent level, so the slew current stays within 0.1 to 0.23 mA.
    cell.mos("pfet", "MF3", "gx", "gx", "vdd", "vdd", 0.42, 2, "small copy of MF1, 25 to 40 nA")
    cell.res("res_xhigh", "RG", "gx", "gp", "vss", 0.35, 55, "0.4 Mohm")
    nmos_unit("MA0A", "ta", "two units, amplifier tail")
    nmos_unit("MA0B", "ta", "two units, amplifier tail")
    cell.mos("nfet", "MA1", "d", "vgate", "ta", "vss", 2, 1, "input pair")
    cell.mos("nfet", "MA2", "gp", "vcm", "ta", "vss", 2, 1, "input pair")
    cell.mos("pfet", "MA3", "d", "d", "vdd", "vdd", *PMOS_UNIT, "mirror load")
    cell.mos("pfet", "MA4", "gp", "d", "vdd", "vdd", *PMOS_UNIT, "mirror load")

    # headroom replica: the core's stack with MARGIN_UNITS resistor units on top
    cell.mos("pfet", "MH1", "h", "h", "vdd", "vdd", *PMOS_UNIT, "as MP2")
    for index in range(MARGIN_UNITS):
        plus = "h" if index == 0 else f"hr{index}"
        minus = "hm" if index == MARGIN_UNITS - 1 else f"hr{index + 1}"
        cell.res("res_high", f"RH{index + 1}", plus, minus, "vss", 0.35, UNIT_R_LENGTH,
                 "six core units, six times the core's resistor drop")
    cell.mos("nfet", "MHC", "hm", "nc", "hs", "vss", *NMOS_UNIT, "as MNC1")
    cell.mos("nfet", "MHN", "hs", "n1", "vss", "vss", *NMOS_UNIT, "as MN1")
    cell.mos("pfet", "MH2", "hok", "h", "vdd", "vdd", *PMOS_UNIT, "copy of the replica current")
    cell.mos("nfet", "MH3", "hok", "n1", "vss", "vss", 3, 1, "three quarters of a unit")
    cell.mos("nfet", "MX7", "hok", "enb", "vss", "vss", 0.42, 0.15, "keeps hok low while off")
    cell.mos("pfet", "MQ15", "hbad", "hok", "vdd", "vdd", 0.42, 0.15, "minimum")
    cell.mos("nfet", "MQ16", "hbad", "hok", "vss", "vss", 0.42, 0.15, "minimum")

    # ready = en and core running and vgate amplifier out of slew and headroom
    # vok is high once the vgate side of the amplifier carries over a third of the tail
    cell.mos("pfet", "MQ1", "vok", "d", "vdd", "vdd", *PMOS_UNIT, "copy of the vgate side current")
    cell.mos("nfet", "MQ2", "vok", "n1", "vss", "vss", 2.6, 1, "a third of the tail, vgate within about 25 mV")
    cell.mos("pfet", "MQ3", "vslew", "vok", "vdd", "vdd", 0.42, 0.15, "minimum")
    cell.mos("nfet", "MQ4", "vslew", "vok", "vss", "vss", 0.42, 0.15, "minimum")
    cell.mos("pfet", "MQ5", "r1", "enb", "vdd", "vdd", 0.42, 8, "long L, slow rise filters start-up races")
    cell.mos("pfet", "MQ6", "r2", "cur", "r1", "vdd", 0.42, 8, "long L")
    cell.mos("pfet", "MQ7", "rh", "vslew", "r2", "vdd", 0.42, 8, "long L")
    cell.mos("pfet", "MQ17", "r0", "hbad", "rh", "vdd", 0.42, 0.15, "minimum")
    cell.mos("nfet", "MQ8", "r0", "enb", "vss", "vss", 0.42, 0.15, "fast fall on en")
    cell.mos("nfet", "MQ9", "r0", "cur", "vss", "vss", 0.42, 0.15, "minimum")
    cell.mos("nfet", "MQ10", "r0", "vslew", "vss", "vss", 0.42, 0.15, "minimum")
    cell.mos("nfet", "MQ18", "r0", "hbad", "vss", "vss", 0.42, 0.15, "minimum")
    cell.mim("CQ1", "r0", "vss", 22, 22, "1 pF, holds ready off for 1 to 3 us")
    cell.mos("pfet", "MQ11", "r3", "r0", "vdd", "vdd", 0.42, 0.15, "minimum")
    cell.mos("nfet", "MQ12", "r3", "r0", "vss", "vss", 0.42, 0.15, "minimum")
    cell.mos("pfet", "MQ13", "ready", "r3", "vdd", "vdd", 0.84, 0.15, "drives the correlator reset")
    cell.mos("nfet", "MQ14", "ready", "r3", "vss", "vss", 0.42, 0.15, "minimum")

    # wire loads
    cell.wire("CW1", "n1", "3f")
    cell.wire("CW2", "p1", "3f")
    cell.wire("CW3", "cur", "1f")
    cell.wire("CW4", "vcm", "3f", "route to the OTA")
    cell.wire("CW5", "gp", "2f")
    cell.wire("CW6", "gx", "1f")
    cell.wire("CW7", "d", "1f")
    cell.wire("CW8", "vgate", "5f", "route to the pad")
    cell.wire("CW9", "vok", "1f")
    cell.wire("CW10", "vslew", "1f")
    cell.wire("CW11", "ready", "5f", "route to the correlator")
    cell.wire("CW12", "nc", "2f")
    cell.wire("CW13", "h", "1f")
    cell.wire("CW14", "hok", "1f")
    return cell
