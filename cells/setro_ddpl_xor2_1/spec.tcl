# setro_ddpl_xor2_1: SC-DDPL XOR2/XNOR2 on TEL rail pairs (the SC-DDPL paper, Sec. III-B, Fig. 5c).
return {
    pins {
        A   {dir input  use signal}
        AN  {dir input  use signal}
        B   {dir input  use signal}
        BN  {dir input  use signal}
        Y   {dir output use signal function "(A&BN)|(AN&B)"}
        YN  {dir output use signal function "(A&B)|(AN&BN)"}
        VDD {dir inout  use power}
        VSS {dir inout  use ground}
    }
    tel {inputs {{A AN} {B BN}} outputs {{Y YN}}}
    kit_netlists {
        sc_ddpl {
            title "the same netlist in kit cells: 6 sg13g2_nand2_1 (the SC-DDPL paper, Fig. 5c)"
            insts {
                {sg13g2_nand2_1 {A A B BN Y m1}}
                {sg13g2_nand2_1 {A AN B B Y m2}}
                {sg13g2_nand2_1 {A A B B Y m3}}
                {sg13g2_nand2_1 {A AN B BN Y m4}}
                {sg13g2_nand2_1 {A m1 B m2 Y Y}}
                {sg13g2_nand2_1 {A m3 B m4 Y YN}}
            }
        }
        wddl {
            title "WDDL in kit cells: 2 sg13g2_a22oi_1 + 2 sg13g2_inv_1"
            protocol rtz
            insts {
                {sg13g2_a22oi_1 {A1 A A2 BN B1 AN B2 B Y yb}}
                {sg13g2_inv_1 {A yb Y Y}}
                {sg13g2_a22oi_1 {A1 A A2 B B1 AN B2 BN Y ynb}}
                {sg13g2_inv_1 {A ynb Y YN}}
            }
        }
    }
    goals {
        area_um2           {max 30.5}
        teval_loss_typ_ps  {max 10}
        arc_delay_vs_kit   {max 1.0}
        leak_ned_pct       {max 1.0}
        leak_nsd_pct       {max 0.4}
    }
}
