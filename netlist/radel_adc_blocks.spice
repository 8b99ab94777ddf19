* ==============================================================================
* radel_adc_blocks.spice  RADEL converter with one supply pin a block
* ==============================================================================

* The blocks and wires of radel_core and radel_adc_rtl, with each analog block
* on its own VDDA pin and the arrays' drivers on their own VDDD pin, so a
* power bench can read each block's share.

.subckt radel_adc_blocks VINP VINN VREF CLK MODE PD
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE
+ VDDA_SWITCH VDDA_COMPARATOR VDDA_BIAS VDDD_DAC VDDD VSS

xswitchp VINP VINN TOPP TRK VDDA_SWITCH VSS sample_switch
xswitchn VINN VINP TOPN TRK VDDA_SWITCH VSS sample_switch

xdacp TOPP UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 UPN8 UPN7 VREF VDDD_DAC VSS cdac
xdacn TOPN UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 UPP8 UPP7 VREF VDDD_DAC VSS cdac

xcomparator TOPP TOPN CLKC TRK IBIAS MODE PD OUTP OUTN VDDA_COMPARATOR VSS comparator
xbias IBIAS PD VDDA_BIAS VSS bias

xlogic CLK PD OUTP OUTN TRK CLKC
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDDD VSS sar_logic_cosim

.ends radel_adc_blocks
