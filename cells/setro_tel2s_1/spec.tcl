# setro_tel2s_1: TEL rail-order decoder latch (the SC-DDPL paper, Sec. III-D, Fig. 7 first layer).
return {
    pins {
        D   {dir input  use signal}
        DN  {dir input  use signal}
        Q   {dir output use signal function "IQ"}
        VDD {dir inout  use power}
        VSS {dir inout  use ground}
    }
    tel {inputs {{D DN}}}
    state {IQ {set "D&!DN" reset "!D&DN"}}
    kit_netlists { same {title "the same function in kit cells: 4 sg13g2_nand2_1" insts {
        {sg13g2_nand2_1 {A D B rn Y r}} {sg13g2_nand2_1 {A DN B r Y rn}}
        {sg13g2_nand2_1 {A r B QB Y Q}} {sg13g2_nand2_1 {A rn B Q Y QB}} }}}
    goals { area_um2 {max 20.32} resolution_slow_125C_ps {max 20} }
}
