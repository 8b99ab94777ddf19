* ==============================================================================
* radel_adc.spice  RADEL converter assembly
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog core: netlist/radel_core.spice
* ------------------------------------------------------------------------------

.include radel_core.spice

* ------------------------------------------------------------------------------
* Converter with gate-level logic
* ------------------------------------------------------------------------------

.subckt radel_adc VINP VINN VREF CLK MODE PD
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDA VDDD VSS

xcore VINP VINN VREF MODE PD TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ OUTP OUTN VDDA VDDD VSS radel_core

xlogic CLK PD OUTP OUTN TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDD VSS sar_logic

.ends radel_adc
