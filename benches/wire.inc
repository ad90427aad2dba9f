* ---------------------------------------------------------------------------
* wire.inc  --  2 mm Metal5 lane wire, bench model
* ---------------------------------------------------------------------------

.subckt wire TX RX VSS

* ---------------------------------------------------------------------------
* Per-millimetre values
* ---------------------------------------------------------------------------
* Metal5, 1.0 um wide, with a grounded neighbour 1.0 um away on each side.
* Resistance is the nominal sheet resistance of 88 mOhm/sq, from
* libs.tech/magic/ihp-sg13g2-extract.tech (resist metal5 88) and
* libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs (RSH_RES_METAL5).
* Capacitance uses the nominal Metal5 rows of ihp-sg13g2-extract.tech,
* in aF/um of wire length:
*   area       defaultareacap     7.136 aF/um2 x 1.0 um          7.14
*   fringe     defaultperimeter  27.527 aF/um x 2 edges         55.05
*   coupling   defaultsidewall   53.129 / (1.0 + 0.021) x 2    104.07
*   total                                                      166.26
.param r_per_mm  = 88
.param c_per_mm  = 166.3f
.param length_mm = 2
.param r_segment = {r_per_mm * length_mm / 10 * wire_r}
.param c_segment = {c_per_mm * length_mm / 10 * wire_c}

* The model only pins tnom to 27 C, so the corner scale wire_r holds at
* 27 C and tc1 moves it with the simulation temperature.
.model metal5_wire r (tnom=27)

* ---------------------------------------------------------------------------
* Ten pi segments, adjacent half capacitors merged
* ---------------------------------------------------------------------------
R1   TX   n1   metal5_wire  r={r_segment}  tc1=3.5e-3
R2   n1   n2   metal5_wire  r={r_segment}  tc1=3.5e-3
R3   n2   n3   metal5_wire  r={r_segment}  tc1=3.5e-3
R4   n3   n4   metal5_wire  r={r_segment}  tc1=3.5e-3
R5   n4   n5   metal5_wire  r={r_segment}  tc1=3.5e-3
R6   n5   n6   metal5_wire  r={r_segment}  tc1=3.5e-3
R7   n6   n7   metal5_wire  r={r_segment}  tc1=3.5e-3
R8   n7   n8   metal5_wire  r={r_segment}  tc1=3.5e-3
R9   n8   n9   metal5_wire  r={r_segment}  tc1=3.5e-3
R10  n9   RX   metal5_wire  r={r_segment}  tc1=3.5e-3

C0   TX   VSS  {c_segment / 2}
C1   n1   VSS  {c_segment}
C2   n2   VSS  {c_segment}
C3   n3   VSS  {c_segment}
C4   n4   VSS  {c_segment}
C5   n5   VSS  {c_segment}
C6   n6   VSS  {c_segment}
C7   n7   VSS  {c_segment}
C8   n8   VSS  {c_segment}
C9   n9   VSS  {c_segment}
C10  RX   VSS  {c_segment / 2}

.ends wire
