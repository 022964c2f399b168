#!/usr/bin/env python3
# ==========================================================================
# trimdac.py               Writes the trim DAC netlist beside it
# ==========================================================================
# One instance per unit, so each draws its own mismatch.

import pathlib

W, L = "1.95", "19"
geo = "ad=0.57  as=0.57  pd=4.48  ps=4.48"


def unit(name, node, note=""):
    s = f"{name:<7}{node:<6} vbdac  vss    trimunit"
    return s + (f"  $ {note}" if note else "")


out = []
P = out.append

# ---- Header ---------------------------------------------------------------
P("* " + "=" * 74)
P("* trimdac.sp               6-bit offset-binary trim current DAC")
P("* " + "=" * 74)
P(r"""*
* Written by trimdac.py beside this file; edit the script, not the netlist.
*
* A set bit sinks its current from foldn and a clear one from foldp, so a
* higher code drives the OTA output positive. The two upper bits are decoded
* into three equal elements of 16 units, which halves the units that change
* sides at the major carry. The half element sinks one whole unit from foldp
* while half is asserted and is dumped to vdd otherwise. A code step moves a
* unit from foldp to foldn, two units of difference, so the half element
* moves the output half a step down.
*
* Every unit is a separate instance of one size. The kit's current per
* finger depends on the finger count (at ss_hot a single finger carries 5 %
* less than each of 16), which fingered binary devices would turn into a
* quarter-step error at the major carry. Separate instances also draw their
* own mismatch of the unit in trimunit.sp.

.subckt trimdac code0 code1 code2 code3 code4 code5 half vbdac foldp foldn vdd vss
""")
# ---- Units ----------------------------------------------------------------
P("* ---- Binary units, bits 0 to 3 -------------------------------------------")
P(unit("xu0", "s0", "one step"))
for k in (1, 2, 3):
    for i in range(2 ** k):
        P(unit(f"xu{k}_{i + 1}", f"s{k}"))
P("")
P("* ---- Upper elements, 16 units each ---------------------------------------")
for e in (1, 2, 3):
    for i in range(16):
        P(unit(f"xe{e}_{i + 1}", f"e{e}"))
    P("")
P("* ---- Half element, one unit ----------------------------------------------")
P(unit("xuh", "sh"))
P("")
P("""* ---- Upper-bit decoder ---------------------------------------------------
xdor   code4  code5  vss vss vdd vdd  therm1_b  sky130_fd_sc_hd__nor2_1
xdand  code4  code5  vss vss vdd vdd  therm3_b  sky130_fd_sc_hd__nand2_1
xdi1   therm1_b      vss vss vdd vdd  therm1    sky130_fd_sc_hd__inv_1
xdi3   therm3_b      vss vss vdd vdd  therm3    sky130_fd_sc_hd__inv_1

* ---- Complements ----------------------------------------------------------
xi0    code0         vss vss vdd vdd  code0_b   sky130_fd_sc_hd__inv_1
xi1    code1         vss vss vdd vdd  code1_b   sky130_fd_sc_hd__inv_1
xi2    code2         vss vss vdd vdd  code2_b   sky130_fd_sc_hd__inv_1
xi3    code3         vss vss vdd vdd  code3_b   sky130_fd_sc_hd__inv_1
xi5    code5         vss vss vdd vdd  code5_b   sky130_fd_sc_hd__inv_1
xih    half          vss vss vdd vdd  half_b    sky130_fd_sc_hd__inv_1
""")
# ---- Switches -------------------------------------------------------------
P("* ---- Steering switches ----------------------------------------------------")
P("* Widths follow the current, so every unit sees nearly the same drain voltage.")
P("* Minimum switches on every weight shortened the major-carry step by 3 to")
P("* 5 %, through the lower drain voltage of the elements' units.")


def sw(width):
    return f"w={width:<5} l=0.15  ad={0.29 * width:.2f}  as={0.29 * width:.2f}  pd={2 * (width + 0.29):.2f}  ps={2 * (width + 0.29):.2f}"


def pair(tag, src, on, off, width, note=""):
    tail = f"  $ {note}" if note else ""
    P(f"{'xn' + tag:<7}{'foldn':<6} {on:<8} {src:<4} vss  sky130_fd_pr__nfet_01v8  {sw(width)}{tail}")
    P(f"{'xp' + tag:<7}{'foldp':<6} {off:<8} {src:<4} vss  sky130_fd_pr__nfet_01v8  {sw(width)}")


pair("0", "s0", "code0", "code0_b", 0.42, "0.42 um a unit")
for k in (1, 2, 3):
    pair(str(k), f"s{k}", f"code{k}", f"code{k}_b", round(0.42 * 2 ** k, 2))
pair("e1", "e1", "therm1", "therm1_b", 6.72)
pair("e2", "e2", "code5", "code5_b", 6.72)
pair("e3", "e3", "therm3", "therm3_b", 6.72)
P(f"{'xnh':<7}{'foldp':<6} {'half':<8} {'sh':<4} vss  sky130_fd_pr__nfet_01v8  {sw(0.42)}")
P(f"{'xph':<7}{'vdd':<6} {'half_b':<8} {'sh':<4} vss  sky130_fd_pr__nfet_01v8  {sw(0.42)}")
P("")
P(".ends trimdac")
pathlib.Path(__file__).with_suffix(".sp").write_text("\n".join(out) + "\n")
