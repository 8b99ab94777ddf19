* ==============================================================================
* radel_core.spice  RADEL analog core: switches, arrays, comparator, bias
* ==============================================================================
* The LVS reference of layout/radel_core.tcl and the core that both converter
* assemblies simulate.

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
