* ==============================================================================
* core_drive.spice  Supplies and four conversions for the core
* ==============================================================================

* Expects t_wake, t_first and t_period from the deck. Conversion 0 holds VINP
* at the top of the range, so every decision raises an UPN line (code 1023);
* conversion 1 holds it at the bottom and raises the UPP lines (code 0).
* Conversion 2 starts half an LSB above zero: P is higher at the first
* decision only, so UPN8 rises and then UPP7 to UPP0 (code 512). Conversion 3
* starts half an LSB below zero and raises UPP8, then UPN7 to UPN0 (code 511).
* Capacitor k moves on the CLK rise of cycle 11 - k, as the logic moves it.
*
* Before conversion 0 the switches close at t_track with both inputs at
* 0.6 V, and every UPN line rises and falls, then every UPP line. The inputs
* hold the top plates, so the charge that each input source gives in those
* four steps is the array's own capacitance times VREF. The inputs then move
* to full scale, and TRK falls as in cycle 2 of conversion 0.
*
* benches/core_check.sp runs only the full-scale pair and stops at t_finish,
* so every edge of conversions 2 and 3 is placed at or after t_finish.

.param t_track  = 1u
.param t_held   = 1.2u
.param t_spread = 0.2u
.param t_input  = 2u
.param t_second = {t_first + 12 * t_period}
.param t_finish = {t_second + 12 * t_period}
.param t_third  = {t_finish}
.param t_fourth = {t_third + 12 * t_period}
.param t_end    = {t_fourth + 12 * t_period}
.param high     = 1.05
.param low      = 0.15
.param middle   = 0.6
.param half     = {vref / 2048}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdda        VDDA      0  pwl(0 0 200n {vdd})
vddd        VDDD      0  pwl(0 0 200n {vddd})
vreference  vref_in   0  pwl(0 0 200n {vref})
rreference  vref_in   VREF  10

* ------------------------------------------------------------------------------
* Inputs through 1 kohm, moved while each later conversion tracks
* ------------------------------------------------------------------------------

vinp  inp_in  0  pwl(0 0 200n 0.6 {t_input} 0.6 {t_input + 10n} {high}
+                    {t_second + 5n} {high} {t_second + 15n} {low}
+                    {t_third + 5n} {low} {t_third + 15n} {middle + half}
+                    {t_fourth + 5n} {middle + half} {t_fourth + 15n} {middle - half})
vinn  inn_in  0  pwl(0 0 200n 0.6 {t_input} 0.6 {t_input + 10n} {low}
+                    {t_second + 5n} {low}  {t_second + 15n} {high}
+                    {t_third + 5n} {high} {t_third + 15n} {middle - half}
+                    {t_fourth + 5n} {middle - half} {t_fourth + 15n} {middle + half})
rinp  inp_in  VINP  1k
rinn  inn_in  VINN  1k

* Charge given by each input source, as 1 V per pC on an integrator
fheldp  heldp  0  vinp  1
fheldn  heldn  0  vinn  1
cheldp  heldp  0  1p
cheldn  heldn  0  1p
rheldp  heldp  0  1T
rheldn  heldn  0  1T

* ------------------------------------------------------------------------------
* Controls through 50 ohm with 1 ns edges
* ------------------------------------------------------------------------------

vpd    pd_in    0  pwl(0 0 200n {vddd} {t_wake} {vddd} {t_wake + 1n} 0)
vmode  mode_in  0  0
vtrk   trk_in   0  pwl(0 0 {t_track} 0 {t_track + 1n} {vddd}
+                      {t_first + 2 * t_period} {vddd} {t_first + 2 * t_period + 1n} 0
+                      {t_second + 2n} 0 {t_second + 3n} {vddd}
+                      {t_second + 2 * t_period} {vddd} {t_second + 2 * t_period + 1n} 0
+                      {t_third + 2n} 0 {t_third + 3n} {vddd}
+                      {t_third + 2 * t_period} {vddd} {t_third + 2 * t_period + 1n} 0
+                      {t_fourth + 2n} 0 {t_fourth + 3n} {vddd}
+                      {t_fourth + 2 * t_period} {vddd} {t_fourth + 2 * t_period + 1n} 0)
vclkc  clkc_in  0  pulse(0 {vddd} {t_first + t_period / 2} 1n 1n {t_period / 2 - 1n} {t_period})
rpd    pd_in    PD    50
rmode  mode_in  MODE  50
rtrk   trk_in   TRK   50
rclkc  clkc_in  CLKC  50

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

vupn8  upn8_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 3 * t_period} 0 {t_first + 3 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_third + 3 * t_period} 0 {t_third + 3 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupn7  upn7_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 4 * t_period} 0 {t_first + 4 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 4 * t_period} 0 {t_fourth + 4 * t_period + 1n} {vddd})
vupn6  upn6_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 5 * t_period} 0 {t_first + 5 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 5 * t_period} 0 {t_fourth + 5 * t_period + 1n} {vddd})
vupn5  upn5_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 6 * t_period} 0 {t_first + 6 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 6 * t_period} 0 {t_fourth + 6 * t_period + 1n} {vddd})
vupn4  upn4_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 7 * t_period} 0 {t_first + 7 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 7 * t_period} 0 {t_fourth + 7 * t_period + 1n} {vddd})
vupn3  upn3_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 8 * t_period} 0 {t_first + 8 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 8 * t_period} 0 {t_fourth + 8 * t_period + 1n} {vddd})
vupn2  upn2_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 9 * t_period} 0 {t_first + 9 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 9 * t_period} 0 {t_fourth + 9 * t_period + 1n} {vddd})
vupn1  upn1_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 10 * t_period} 0 {t_first + 10 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 10 * t_period} 0 {t_fourth + 10 * t_period + 1n} {vddd})
vupn0  upn0_in  0  pwl(0 0 {t_held} 0 {t_held + 1n} {vddd} {t_held + t_spread} {vddd} {t_held + t_spread + 1n} 0
+                      {t_first + 11 * t_period} 0 {t_first + 11 * t_period + 1n} {vddd} {t_second} {vddd} {t_second + 1n} 0
+                      {t_fourth + 11 * t_period} 0 {t_fourth + 11 * t_period + 1n} {vddd})
vupp8  upp8_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 3 * t_period} 0 {t_second + 3 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_fourth + 3 * t_period} 0 {t_fourth + 3 * t_period + 1n} {vddd})
vupp7  upp7_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 4 * t_period} 0 {t_second + 4 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 4 * t_period} 0 {t_third + 4 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupp6  upp6_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 5 * t_period} 0 {t_second + 5 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 5 * t_period} 0 {t_third + 5 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupp5  upp5_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 6 * t_period} 0 {t_second + 6 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 6 * t_period} 0 {t_third + 6 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupp4  upp4_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 7 * t_period} 0 {t_second + 7 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 7 * t_period} 0 {t_third + 7 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupp3  upp3_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 8 * t_period} 0 {t_second + 8 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 8 * t_period} 0 {t_third + 8 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupp2  upp2_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 9 * t_period} 0 {t_second + 9 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 9 * t_period} 0 {t_third + 9 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupp1  upp1_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 10 * t_period} 0 {t_second + 10 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 10 * t_period} 0 {t_third + 10 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
vupp0  upp0_in  0  pwl(0 0 {t_held + 2 * t_spread} 0 {t_held + 2 * t_spread + 1n} {vddd}
+                      {t_held + 3 * t_spread} {vddd} {t_held + 3 * t_spread + 1n} 0
+                      {t_second + 11 * t_period} 0 {t_second + 11 * t_period + 1n} {vddd} {t_third} {vddd} {t_third + 1n} 0
+                      {t_third + 11 * t_period} 0 {t_third + 11 * t_period + 1n} {vddd} {t_fourth} {vddd} {t_fourth + 1n} 0)
rupn8  upn8_in  UPN8  50
rupn7  upn7_in  UPN7  50
rupn6  upn6_in  UPN6  50
rupn5  upn5_in  UPN5  50
rupn4  upn4_in  UPN4  50
rupn3  upn3_in  UPN3  50
rupn2  upn2_in  UPN2  50
rupn1  upn1_in  UPN1  50
rupn0  upn0_in  UPN0  50
rupp8  upp8_in  UPP8  50
rupp7  upp7_in  UPP7  50
rupp6  upp6_in  UPP6  50
rupp5  upp5_in  UPP5  50
rupp4  upp4_in  UPP4  50
rupp3  upp3_in  UPP3  50
rupp2  upp2_in  UPP2  50
rupp1  upp1_in  UPP1  50
rupp0  upp0_in  UPP0  50

* ------------------------------------------------------------------------------
* Comparator outputs into the logic's input
* ------------------------------------------------------------------------------

xloadp  loadp  OUTP  VDDD  0  sg13g2_buf_1
xloadn  loadn  OUTN  VDDD  0  sg13g2_buf_1

.csparam t_held   = {t_held}
.csparam t_spread = {t_spread}
.csparam t_first  = {t_first}
.csparam t_period = {t_period}
.csparam t_finish = {t_finish}
.csparam t_end    = {t_end}
