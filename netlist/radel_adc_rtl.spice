* ==============================================================================
* radel_adc_rtl.spice  RADEL converter with co-simulated RTL logic
* ==============================================================================

* Long records run the sequencer's RTL in Icarus through d_cosim, because the
* gate-level logic would dominate their CPU time.

.subckt radel_adc_rtl VINP VINN VREF CLK MODE PD
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDA VDDD VSS

xcore VINP VINN VREF MODE PD TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ OUTP OUTN VDDA VDDD VSS radel_core

xlogic CLK PD OUTP OUTN TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDD VSS sar_logic_cosim

.ends radel_adc_rtl
