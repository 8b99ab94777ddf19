* ==============================================================================
* radel_adc.spice  RADEL converter assembly
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog core: switches, arrays, comparator, bias
* ------------------------------------------------------------------------------

.subckt radel_core VINP VINN VREF MODE PD TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ OUTP OUTN VDDA VDDD VSS

* Each dummy switch sees the other side's input
xswitchp VINP VINN TOPP TRK VDDA VSS sample_switch
xswitchn VINN VINP TOPN TRK VDDA VSS sample_switch

* One decision lowers the higher side's VREF half and raises the lower side's
* VSS half, so the common mode holds through bits 8 and 7
xdacp TOPP UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 UPN8 UPN7 VREF VDDD VSS cdac
xdacn TOPN UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 UPP8 UPP7 VREF VDDD VSS cdac

xcomparator TOPP TOPN CLKC TRK IBIAS MODE PD OUTP OUTN VDDA VSS comparator
xbias IBIAS PD VDDA VSS bias

.ends radel_core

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
