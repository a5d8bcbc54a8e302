#!/usr/bin/env python3
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INTEGRATOR = ROOT / "spice" / "integrator.spice"
BENCH = ROOT / "benches" / "loop_stability.spice"

PORTS = ("VDDA VDDD VSS INP INN OUTP OUTN REFP REFN VCM NBIAS PBIAS "
         "P1 P1B P1E P1EB P2 P2B V1 FORCE FSIGN DOFF SEN RST CHOP")
OTA_INSTANCE = "XOTA VDDA VSS OTAINP OTAINN OTAOUTP OTAOUTN OTACTRL NBIAS ota"
CMFB_INSTANCE = "XCMFB VDDA VSS OTAOUTP OTAOUTN OTACTRL VCM PBIAS P1 P1B P2 P2B cmfb"
CONFIGURATIONS = ("phi2", "phi1load", "phi1")


def integrator_body():
    text = INTEGRATOR.read_text()
    header, body = text.split("\n", 1)
    if header.split()[:2] != [".subckt", "integrator"] or " ".join(header.split()[2:]) != PORTS:
        raise SystemExit("integrator.spice: ports differ from the ones this bench drives")
    body = body.rsplit(".ends integrator", 1)[0].strip("\n")
    for instance in (OTA_INSTANCE, CMFB_INSTANCE):
        if body.count(instance) != 1:
            raise SystemExit(f"integrator.spice: instance not found: {instance}")
    return body


def held_levels(configuration):
    """P1 P1B P1E P1EB P2 P2B and SEN for a loop held in one phase."""
    if configuration == "phi2":
        return "low high low high high low", "high"
    return "high low high low low high", "high" if configuration == "phi1load" else "low"


def servo(tag, path):
    """DC paths that the switched capacitors set in operation, open above 1 kHz."""
    return [f"LSP{tag} {path}.sump o{tag}p 1e9",
            f"LSN{tag} {path}.sumn o{tag}n 1e9",
            f"BSV{tag} s{tag} 0 V = v(pbias) + 100 * ((v({path}.otaoutp) + v({path}.otaoutn)) / 2 - v(vcm))",
            f"LSV{tag} s{tag} {path}.otactrl 1e9"]


def loop_block(kind, configuration):
    phases, sense = held_levels(configuration)
    tag = kind + configuration
    cell = {"d": "integrator_dm", "c": "integrator_cm", "r": "integrator"}[kind]
    lines = [f"RI{tag}P vcm i{tag}p 100", f"RI{tag}N vcm i{tag}n 100",
             f"X{tag} vdda vddd 0 i{tag}p i{tag}n o{tag}p o{tag}n refp refn vcm nbias pbias {phases}",
             f"+ high low low low {sense} low low {cell}"]
    if configuration == "phi1load":
        lines += [f"X{tag}L vdda vddd 0 o{tag}p o{tag}n l{tag}p l{tag}n refp refn vcm nbias pbias {phases}",
                  "+ high low low high high high low integrator",
                  f"BSV{tag}L s{tag}l 0 V = v(pbias) + 100 * ((v(x{tag}l.otaoutp) + v(x{tag}l.otaoutn)) / 2 - v(vcm))",
                  f"LSV{tag}L s{tag}l x{tag}l.otactrl 1e9"]
    else:
        lines += [f"CL{tag}P o{tag}p 0 100f", f"CL{tag}N o{tag}n 0 100f"]
    return lines + servo(tag, f"x{tag}")


def netlist():
    body = integrator_body()
    differential = body.replace(OTA_INSTANCE,
                                OTA_INSTANCE.replace("OTAOUTP OTAOUTN", "OTADRVP OTADRVN") + "\n"
                                "VTP OTAOUTP OTADRVP DC 0 AC 0\n"
                                "VTN OTAOUTN OTADRVN DC 0 AC 0 180\n"
                                "ITP 0 OTADRVP DC 0 AC 0\n"
                                "ITN 0 OTADRVN DC 0 AC 0 180")
    common = body.replace(CMFB_INSTANCE,
                          CMFB_INSTANCE.replace(" OTACTRL ", " CMFBCTRL ") + "\n"
                          "VPROBE OTACTRL CMFBCTRL DC 0 AC 0\n"
                          "IPROBE 0 CMFBCTRL DC 0 AC 0")
    lines = ["Loop gain of the integrator by Tian's method, differential and common mode, in the held phases",
             "* Written by tools/generate_loop_stability.py from spice/integrator.spice.",
             "",
             "* SUPPLIES AND REFERENCES",
             "VDDA vdda 0 {vdd}",
             "VDDD vddd 0 {vddd}",
             "VCMS vcms 0 0.9",
             "VRPS vrps 0 1.15",
             "VRNS vrns 0 0.65",
             "RCM vcms vcm 50",
             "RRP vrps refp 50",
             "RRN vrns refn 50",
             "CCM vcm 0 100p",
             "CRP refp 0 100p",
             "CRN refn 0 100p",
             "",
             "* HELD LEVELS",
             "VHI his 0 {vddd}",
             "RHI his high 50",
             "RLO 0 low 50",
             "",
             "* BIAS",
             "XBIAS vdda 0 nbias pbias bias",
             ".include spice/integrator.spice",
             "",
             "* PROBED COPIES",
             "* integrator_dm has differential probes between the OTA cell and the output chopper, and",
             "* integrator_cm a common-mode probe between the CMFB cell's output and the OTA cell's load",
             "* gates. Both instantiate the listed cells ota and cmfb, so the margins follow the cells",
             "* as drawn. The operating points of copies and the integrator are compared at the end, so",
             "* that a copy that drifted fails the run.",
             "",
             f".subckt integrator_dm {PORTS}",
             differential,
             ".ends integrator_dm",
             "",
             f".subckt integrator_cm {PORTS}",
             common,
             ".ends integrator_cm",
             "",
             "* LOOPS",
             "* Every loop is held in one phase. The inductors close the DC paths that the switched capacitors",
             "* set in operation (across Cf and into the CMFB sense node) and are open above 1 kHz.",
             "* phi2: charge transfer, Cs on the summing node and the DAC on its input plate, flash load",
             "* phi1load: INT1 holding while the next integrator samples it",
             "* phi1: INT2 holding, or INT1 in trim, with no switched load"]
    for kind, title in (("d", "DIFFERENTIAL LOOPS"), ("c", "COMMON-MODE LOOPS")):
        lines += ["", "* " + title]
        for configuration in CONFIGURATIONS:
            lines += loop_block(kind, configuration)
    lines += ["", "* REFERENCE CELL FOR THE COMPARISON"] + loop_block("r", "phi2")
    return lines


def control():
    lines = ["", ".control", "set num_threads=1", "op", "", "* VOLTAGE INJECTION"]
    for c in CONFIGURATIONS:
        lines += [f"alter @v.xd{c}.vtp[acmag]=1", f"alter @v.xd{c}.vtn[acmag]=1",
                  f"alter @v.xc{c}.vprobe[acmag]=1"]
    lines.append("ac dec 20 10k 10g")
    for c in CONFIGURATIONS:
        lines += [f"let vdrv_d{c} = (v(xd{c}.otadrvp) - v(xd{c}.otadrvn)) / 2",
                  f"let vload_d{c} = (v(xd{c}.otaoutp) - v(xd{c}.otaoutn)) / 2",
                  f"let vdrv_c{c} = v(xc{c}.cmfbctrl)",
                  f"let vload_c{c} = v(xc{c}.otactrl)"]
    lines += ["", "* CURRENT INJECTION"]
    for c in CONFIGURATIONS:
        lines += [f"alter @v.xd{c}.vtp[acmag]=0", f"alter @v.xd{c}.vtn[acmag]=0",
                  f"alter @v.xc{c}.vprobe[acmag]=0", f"alter @i.xd{c}.itp[acmag]=1",
                  f"alter @i.xd{c}.itn[acmag]=1", f"alter @i.xc{c}.iprobe[acmag]=1"]
    lines += ["ac dec 20 10k 10g", "", "* LOOP GAIN AND MARGIN",
              "* T = (Tv Ti - 1) / (2 + Tv + Ti), positive real at DC for negative feedback.",
              "let pm_diff_deg = 360", "let pm_cm_deg = 360"]
    for c in CONFIGURATIONS:
        for kind, name in (("d", "diff"), ("c", "cm")):
            t = f"{kind}{c}"
            if kind == "d":
                lines.append(f"let iprobe_{t} = (i(v.xd{c}.vtp) - i(v.xd{c}.vtn)) / 2")
            else:
                lines.append(f"let iprobe_{t} = i(v.xc{c}.vprobe)")
            lines += [f"let tv_{t} = -ac1.vdrv_{t} / ac1.vload_{t}",
                      f"let ti_{t} = -(1 + iprobe_{t}) / iprobe_{t}",
                      f"let loop_{t} = (tv_{t} * ti_{t} - 1) / (2 + tv_{t} + ti_{t})",
                      f"let mag_{t} = mag(loop_{t})",
                      f"let phase_{t} = 180 + cph(loop_{t}) * 180 / pi",
                      f"let dcgain_{t} = mag_{t}[0]",
                      f"if dcgain_{t} < 2",
                      f'  echo "ERROR: loop gain {t} below 2 at the lowest frequency"',
                      "  quit 1",
                      "end",
                      f"meas ac fu_{t} when mag_{t}=1 fall=1",
                      f"meas ac pm_{t} find phase_{t} at=fu_{t}",
                      f"let pm_{name}_{c}_deg = pm_{t}",
                      f"let ugf_{name}_{c}_mhz = fu_{t} / 1e6",
                      f"if pm_{t} < pm_{name}_deg",
                      f"  let pm_{name}_deg = pm_{t}",
                      "end",
                      f"wrdata loop_{name}_{c}.txt loop_{t}",
                      f'echo "pm_{name}_{c}_deg = $&pm_{name}_{c}_deg"',
                      f'echo "ugf_{name}_{c}_mhz = $&ugf_{name}_{c}_mhz"',
                      f'echo "dc_loop_gain_{name}_{c} = $&dcgain_{t}"',
                      ""]
    lines += ["* COPIES AGAINST CELLS", "* Every node below must agree within 2 mV at the operating point.",
              "let worst_mv = 0"]
    pairs = [(f"xd{c}.{node}", f"xc{c}.{node}")
             for c in CONFIGURATIONS for node in ("xota.tail", "otactrl", "sump", "otaoutp")]
    pairs += [(f"xdphi2.{node}", f"xrphi2.{node}")
              for node in ("xota.tail", "otactrl", "sump", "otaoutp", "topp", "botp")]
    for a, b in pairs:
        lines += [f"let diff_mv = abs(op1.v({a}) - op1.v({b})) * 1e3",
                  "if diff_mv > worst_mv", "  let worst_mv = diff_mv", "end"]
    lines += ["if worst_mv > 2",
              '  echo "ERROR: a probed copy differs from its cell by $&worst_mv mV"',
              "  quit 1",
              "end",
              'echo "copy_offset_mv = $&worst_mv"',
              'echo "pm_diff_deg = $&pm_diff_deg"',
              'echo "pm_cm_deg = $&pm_cm_deg"',
              ".endc",
              ".end"]
    return lines


def main():
    BENCH.write_text("\n".join(netlist() + control()) + "\n")


if __name__ == "__main__":
    main()
