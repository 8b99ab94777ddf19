* ==============================================================================
* loads.spice  One buffer on every converter output
* ==============================================================================

xload9    load9    D9    VDDD 0 sg13g2_buf_1
xload8    load8    D8    VDDD 0 sg13g2_buf_1
xload7    load7    D7    VDDD 0 sg13g2_buf_1
xload6    load6    D6    VDDD 0 sg13g2_buf_1
xload5    load5    D5    VDDD 0 sg13g2_buf_1
xload4    load4    D4    VDDD 0 sg13g2_buf_1
xload3    load3    D3    VDDD 0 sg13g2_buf_1
xload2    load2    D2    VDDD 0 sg13g2_buf_1
xload1    load1    D1    VDDD 0 sg13g2_buf_1
xload0    load0    D0    VDDD 0 sg13g2_buf_1
xloaddone loaddone DONE  VDDD 0 sg13g2_buf_1
