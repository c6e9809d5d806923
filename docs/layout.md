# Bohem: layout of the core (cp_core)

cp_core (both super-Wilson mirrors and the switch quad with its drivers) is drawn by one
klayout.db script, layout/cp_core.py. `make layout` writes build/layout/cp_core.gds (top cell
cp_core, never committed); `make layout-png` draws docs/cp_core_layout.png from it with KLayout's
renderer and the kit's layer colours (layout/plot.py).

![cp_core layout](cp_core_layout.png)

## The script

- A device table at the top (UP, DN, SW_P, SW_N) holds every size from cells/*.sp: total width,
  length and finger count of each device, the resistors' w and l, the MIMs' w and l. Rows, buses,
  wells and MIMs are placed from these numbers; nothing below the table holds a device size.
- Helpers: Row.mos (one diffusion strip of fingers with its contacts, gate bar, tap column and
  tap strip), Row.res (a straight poly resistor as Magic's kit generator draws it), Row.tapcol and
  Row.tapstrip (well and substrate taps), mim (cap_mim_m3_1 with its plates and vias), rail,
  trunk and port (met1 trunks, port stubs and labels), cc_rows (the common-centroid order).
- Every row brings each drain/source column down to a met2 bus below it, one level a net, and
  each gate up to a met2 bus above it. Met1 trunks join the buses of different rows: at the left
  those of the mirrors' inner nodes (c, d, b, node A) and of the drivers, at the right VDD, VSS,
  PU, PN, OUT and X.

## Floorplan, bottom to top

1. VSS rail (met1 and met2 over a substrate tap strip).
2. Down mirror: two common-centroid rows of M2, M4A and M4B (nfet_01v8, l = 5, fingers of 10 um);
   a row with XRL (res_generic_po 1 x 2), the two shifters (pfet_01v8_lvt, fingers of 10 um) in
   their own n-well on node s with its tap, M1, XRS (res_high_po 0.69 x 25, drawn straight) and M3.
   Its 5 pF MIM (50 x 50 um) lies over these rows, bottom plate (met3) on the VSS rail, top plate
   (met4, node A = IIN_DN) reaching a met3 island on the IIN_DN bus at the left. Right of it a
   5 x 5 um MIM (XCPN) from PN to VSS, bottom plate on the VSS rail, top plate reaching a met3
   island on the M3 row's pn bus: it matches PN's capacitance to PU's (docs/failures.md F25).
3. Switch band: an NMOS row and a PMOS row, drivers at the left (each stage's NMOS under its PMOS),
   the switch twins at the right next to the PU and PN trunks: XMPM beside XMPD and XMNM beside
   XMND, each pair drawn alike in the same orientation, OUT and X on adjacent bus levels to trunks
   side by side, both leaving at the right edge.
4. Up mirror: a row with XRL, the shifter (nfet_01v8_lvt, 16 fingers of 12.5 um) in an isolated
   p-well on its source s (deep n-well 64/18 under it, the n-well around it tied to VDD, p-tap on s),
   XRS (res_high_po 0.69 x 24, drawn straight over the n-well, from node c to s), M1
   and M3 (fingers of 10 and 12.5 um); then two common-centroid rows of M2, M4A and M4B
   (pfet_01v8_lvt, l = 6, fingers of 12.5 um). The n-well at VDD covers the Up mirror and the
   PMOS band. Its ~4.6 pF MIM (48 x 48 um) lies over these rows, bottom plate on the VDD rail, top plate IIN_UP.
5. VDD rail (over an n-tap strip).

Ports are labelled on metal in the top cell (met1 68/5 for the rails, met2 69/5 for the rest):
IIN_UP, IIN_DN, VCASP, VCASN, IBS_N, IBS_P, UP and DN at the left edge (the side of cp_bias and
cp_trim), OUT and X at the right edge.

## Matching

- Each mirror's M2 (M), M4A (A) and M4B (B) are split into equal fingers (Up: 4 of 12.5 um a unit,
  Down: 4 of 10 um) in two rows, D A M B D over D B M A D (cc_rows), so that the three units share
  one centroid; each unit's fingers share a drain between two source columns, so every unit starts
  and ends on the rail.
- Every source column runs straight down to the rail's bus level, the same wire for every finger;
  each rail bus is fed from both ends.
- Each dummy (D) sits at a row's end, touching source diffusion only; its gate is tied through its
  own poly bar to the outer source column, so gate, drain and source are on the rail and LVS drops
  it. Node c's poly bar spans the active fingers alone.
- Magic extracts each finger as its own device (build/extracted/cp_core.spice: the Up array gives
  4 fingers on b, 8 on d and 4 shorted dummies, the Down array 4, 8 and 4), so each unit's
  fingers keep independent mismatch draws. All fingers are 10 um wide or more (one model bin).

## Sign-off (signoff/cp_core.toml)

Whole `signoff run signoff/cp_core.toml` in .ci/run on a clean clone of commit bcd57da (the long
Up M2/M4 of F15 and the slew change of F25 together): SIGNOFF PASS (drc, lvs, pex, spec, faults).

- DRC: zero errors in Magic's full rules and in the kit's KLayout deck (sky130A_mr.drc, front and
  back end, off-grid).
- LVS: netgen matches the extracted core to cells/cp_core.sp and its three children (the cells
  lost their wire-load estimates once drawn).
- Area: 104.8 x 156.8 um, 16,424 um2 (cp_core.area_um2, the run above; 144.8 x 156.3 um with the
  32-finger Up shifter and M3 at w=300, CI run of commit 96ba645).
- Row core_icp (benches/core.sp, the core alone fed by bench sources at each corner's bias point,
  UP high then DN high, OUT at VDD/2), extracted core, the run above: Iup 20.01 / Idn 20.04 uA at
  tt, 20.03 / 20.02 uA at slow_cold, 19.66 / 20.09 uA at fast_hot; worst error 1.69% (fast_hot)
  against the row's 5%.
- Fault dummy_gate_on_c (tests/faults/dummy_gate_on_c.patch): the matched rows' dummies with
  their gates on node c; LVS refuses it (one more nfet_01v8 and one more pfet_01v8_lvt class, and
  node c unmatched in each mirror).
- tests/test_layout.py: one centroid for A, M and B in the row order; the drawn matched fingers
  against the device table; every port labelled; the picture script refusing a missing GDS.
- Extracted capacitance (Magic, C only; cp_core.wiring_fF 2520 fF in all, the run above), summed
  over the capacitors on each net in build/extracted/cp_core.spice: OUT 52 fF, X 50 fF, PU 64 fF,
  PN 33 fF; Up c 95 fF, s 82 fF (most of it the isolated p-well's junction to its deep n-well, on
  s, behind XRS), d 127 fF, b 51 fF; Down c 75 fF, d 67 fF.

## Resizing

Change the numbers in the table at the top of layout/cp_core.py together with the cell's line:
- M3: UP["m3"] (w, l, nf; keep w / nf at 7 um or more), DN["m3"] likewise.
- PMOS switch twins: w and l of XMPM and XMPD in SW_P (the NMOS twins in SW_N); keep both twins
  equal.
- Up shifter: UP["ls"] (w, l, nf; the deep n-well follows the row) and UP["rs"] (XRS's w and
  l); the cp_bias replica XMRULS/XRRUS follows the cell's line.
- MIMs: UP["cc"] and DN["cc"] (w, l in um; 2 fF/um2).
- Matched units: "m24" (w, l, nfr, an even finger count per unit and row).
Then `make layout` and `signoff extract signoff/cp_core.toml cp_core`. Tried once: M3 w = 120,
l = 0.8, PMOS twins w = 7, Up MIM 45 x 52 with the cells changed alike gave a clean DRC, an LVS
match and the row met (not committed).

## Not done

- cp_bias, cp_trim and cp_follower are not drawn: every row of signoff/bohem.toml runs on the
  extracted core with those three as schematics and wire-load estimates.
- Wire resistance is not extracted (parasitics "c"); the rails' and buses' IR drop is not
  simulated.
- The band's bus channels are wide (one level a net in each row); the area is not minimised.
