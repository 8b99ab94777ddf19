* ==============================================================================
* sar_logic_cosim.spice  sar_logic RTL in Icarus through d_cosim
* ==============================================================================
* Pins match build/sar_logic.spice one for one. Bus pins are spelled without
* brackets because XSPICE reads [ ] as port vectors.

.subckt sar_logic_cosim CLK PD OUTP OUTN TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

ain [CLK PD OUTP OUTN] [clk_d pd_d outp_d outn_d] sar_logic_in

* ------------------------------------------------------------------------------
* Icarus image
* ------------------------------------------------------------------------------
* ivlng takes every input of the module, then every output, each in
* declaration order and each bus MSB first.

acosim [clk_d pd_d outp_d outn_d]
+ [trk_d clkc_d
+  upp8_d upp7_d upp6_d upp5_d upp4_d upp3_d upp2_d upp1_d upp0_d
+  upn8_d upn7_d upn6_d upn5_d upn4_d upn3_d upn2_d upn1_d upn0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d]
+ sar_logic_rtl

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aout [trk_d clkc_d
+     upp8_d upp7_d upp6_d upp5_d upp4_d upp3_d upp2_d upp1_d upp0_d
+     upn8_d upn7_d upn6_d upn5_d upn4_d upn3_d upn2_d upn1_d upn0_d
+     d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d]
+    [TRK CLKC
+     UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+     UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+     D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE]
+    sar_logic_out

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* Bridge delays are cut from the 1 ns default to keep the logic's own timing.

.model sar_logic_in  adc_bridge (in_low={vddd/2} in_high={vddd/2}
+                                rise_delay=10p fall_delay=10p)
.model sar_logic_rtl d_cosim    (simulation="ivlng"
+                                sim_args=["$ROOT/build/sar_logic.vvp"])
.model sar_logic_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+                                t_rise=100p t_fall=100p)

.ends sar_logic_cosim
