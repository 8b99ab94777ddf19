* ==============================================================================
* switch_timing.spice  Supplies, track clock, decisions and inputs of a hold
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Two fast-mode track windows, then a ten-cycle slow-mode hold in which the
* arrays step as in a full-scale conversion, a fast-mode window onto the other
* end of the range and a second slow hold.
.param t_slow = {1 / 480e3}
.param t_h1   = 1520n
.param t_r1   = {t_h1 + 10 * t_slow}
.param t_t3   = {t_r1 + 5n}
.param t_h2   = {t_t3 + 518n}
.param t_r2   = {t_h2 + 10 * t_slow}
.param t_end  = {t_r2 + 60n}
.param lsb    = {1.8 / 1024}

* ------------------------------------------------------------------------------
* Supplies and track clock
* ------------------------------------------------------------------------------

* Supplies ramp up from zero, so the run starts from a power-up and not
* from one of the operating points that the bootstrap loop allows.
vdda  vdda    0  pwl(0 0 10n {vdd})
vddd  vddd    0  pwl(0 0 10n {vddd})
vref  vrefin  0  pwl(0 0 10n {vref})
rref  vrefin  vref  10

vtrk  trkin  0  pwl(0 0 20n 0 21n {vddd} 519n {vddd} 520n 0
+                  1002n 0 1003n {vddd} {t_h1 - 1n} {vddd} {t_h1} 0
+                  {t_t3} 0 {t_t3 + 1n} {vddd} {t_h2 - 1n} {vddd} {t_h2} 0)
rtrk  trkin  trk  50

* ------------------------------------------------------------------------------
* Decisions of a full-scale conversion
* ------------------------------------------------------------------------------

* The first hold holds VINP at the top of the range, so every decision raises
* the N side (code 1023); the second holds it at the bottom (code 0). Each
* array's DN[8:7] is the other side's UP[8:7], as in the assembly.
vupn8  upn8in  0  pwl(0 0 {t_h1 + 1 * t_slow} 0 {t_h1 + 1 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn8  upn8in  upn8  50
vupn7  upn7in  0  pwl(0 0 {t_h1 + 2 * t_slow} 0 {t_h1 + 2 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn7  upn7in  upn7  50
vupn6  upn6in  0  pwl(0 0 {t_h1 + 3 * t_slow} 0 {t_h1 + 3 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn6  upn6in  upn6  50
vupn5  upn5in  0  pwl(0 0 {t_h1 + 4 * t_slow} 0 {t_h1 + 4 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn5  upn5in  upn5  50
vupn4  upn4in  0  pwl(0 0 {t_h1 + 5 * t_slow} 0 {t_h1 + 5 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn4  upn4in  upn4  50
vupn3  upn3in  0  pwl(0 0 {t_h1 + 6 * t_slow} 0 {t_h1 + 6 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn3  upn3in  upn3  50
vupn2  upn2in  0  pwl(0 0 {t_h1 + 7 * t_slow} 0 {t_h1 + 7 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn2  upn2in  upn2  50
vupn1  upn1in  0  pwl(0 0 {t_h1 + 8 * t_slow} 0 {t_h1 + 8 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn1  upn1in  upn1  50
vupn0  upn0in  0  pwl(0 0 {t_h1 + 9 * t_slow} 0 {t_h1 + 9 * t_slow + 1n} {vddd}
+                   {t_r1} {vddd} {t_r1 + 1n} 0)
rupn0  upn0in  upn0  50
vupp8  upp8in  0  pwl(0 0 {t_h2 + 1 * t_slow} 0 {t_h2 + 1 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp8  upp8in  upp8  50
vupp7  upp7in  0  pwl(0 0 {t_h2 + 2 * t_slow} 0 {t_h2 + 2 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp7  upp7in  upp7  50
vupp6  upp6in  0  pwl(0 0 {t_h2 + 3 * t_slow} 0 {t_h2 + 3 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp6  upp6in  upp6  50
vupp5  upp5in  0  pwl(0 0 {t_h2 + 4 * t_slow} 0 {t_h2 + 4 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp5  upp5in  upp5  50
vupp4  upp4in  0  pwl(0 0 {t_h2 + 5 * t_slow} 0 {t_h2 + 5 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp4  upp4in  upp4  50
vupp3  upp3in  0  pwl(0 0 {t_h2 + 6 * t_slow} 0 {t_h2 + 6 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp3  upp3in  upp3  50
vupp2  upp2in  0  pwl(0 0 {t_h2 + 7 * t_slow} 0 {t_h2 + 7 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp2  upp2in  upp2  50
vupp1  upp1in  0  pwl(0 0 {t_h2 + 8 * t_slow} 0 {t_h2 + 8 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp1  upp1in  upp1  50
vupp0  upp0in  0  pwl(0 0 {t_h2 + 9 * t_slow} 0 {t_h2 + 9 * t_slow + 1n} {vddd}
+                   {t_r2} {vddd} {t_r2 + 1n} 0)
rupp0  upp0in  upp0  50

* ------------------------------------------------------------------------------
* Inputs: held through each hold (H), or the next channel at the other end
* of the range (X)
* ------------------------------------------------------------------------------

* The inputs ramp up with the supplies. Inputs already up at time zero left
* the core's first operating point to ngspice's transient fallback.
vhp   src_hp  0  pwl(0 0 10n 0.15 600n 0.15 601n 1.05 {t_r1} 1.05 {t_r1 + 1n} 0.15)
vhn   src_hn  0  pwl(0 0 10n 1.05 600n 1.05 601n 0.15 {t_r1} 0.15 {t_r1 + 1n} 1.05)
vxp   src_xp  0  pwl(0 0 10n 0.15 600n 0.15 601n 1.05 {t_h1 + 10n} 1.05 {t_h1 + 12n} 0.15
+                  {t_h2 + 10n} 0.15 {t_h2 + 12n} 1.05)
vxn   src_xn  0  pwl(0 0 10n 1.05 600n 1.05 601n 0.15 {t_h1 + 10n} 0.15 {t_h1 + 12n} 1.05
+                  {t_h2 + 10n} 1.05 {t_h2 + 12n} 0.15)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.csparam t_h1 = {t_h1}
.csparam t_r1 = {t_r1}
.csparam t_t3 = {t_t3}
.csparam t_h2 = {t_h2}
.csparam t_r2 = {t_r2}
.csparam t_slow = {t_slow}
.csparam lsb = {lsb}
.csparam vdda_level = {vdd}

* The default gmin of 1e-12 stopped the run with timestep too small at the
* first TRK edge at ss_cold with VDDA at 1.32 V.
.option method=gear reltol=1e-4 gmin=1e-15
.tran 0.05n {t_end} 0 10n
