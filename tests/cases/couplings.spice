* couplings.spice  Small extracted core for tests/couplings.test
.subckt radel_core VINP VINN TOPP_PORT VDDA VSS
X0 topp xdacp_bot8 cap_cmim l=2.8u w=2.8u
X1 topn xdacn_bot8 cap_cmim l=2.8u w=2.8u
C0 topp vss 10f
C1 VSS topp 2.5f
C2 topn vss 12.0f
C3 topp vinp 0.5f
C4 vinn topp 250a
C5 topn vinn 0.4f
C6 vinp topn 3e-16
C7 topp xdacp_bot8 1e-13
C8 xdacn_bot8 topn 0.099p
C9 topp topn 0.1f
C10 xcomparator_amp_p topp 0.7f
C11 topn xcomparator_amp_n 0.9f
C12 topp a_100_200# 0.05f
C13 vinp vinn 5f
C14 topn topn 4f
.ends
