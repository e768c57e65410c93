# setro_ddpl_and2_1: SC-DDPL AND2/NAND2 on TEL rail pairs (the SC-DDPL paper, Sec. III-B, Fig. 5a).
return {
    pins {
        A   {dir input  use signal}
        AN  {dir input  use signal}
        B   {dir input  use signal}
        BN  {dir input  use signal}
        Y   {dir output use signal function "A&B"}
        YN  {dir output use signal function "(AN&BN)|(AN&B)|(A&BN)"}
        VDD {dir inout  use power}
        VSS {dir inout  use ground}
    }
    tel {inputs {{A AN} {B BN}} outputs {{Y YN}}}
    kit_netlists {
        sc_ddpl {
            title "the same netlist in kit cells: 4 sg13g2_nand2_1 + 2 sg13g2_nand3_1"
            insts {
                {sg13g2_nand2_1 {A A B B Y n1}}
                {sg13g2_nand2_1 {A AN B BN Y n2}}
                {sg13g2_nand2_1 {A AN B B Y n3}}
                {sg13g2_nand2_1 {A A B BN Y n4}}
                {sg13g2_nand3_1 {A n1 B VDD C VDD Y Y}}
                {sg13g2_nand3_1 {A n2 B n3 C n4 Y YN}}
            }
        }
        wddl {
            title "WDDL in kit cells: sg13g2_and2_1 + sg13g2_or2_1"
            protocol rtz
            insts {
                {sg13g2_and2_1 {A A B B X Y}}
                {sg13g2_or2_1 {A AN B BN X YN}}
            }
        }
    }
    goals {
        area_um2           {max 33.0}
        teval_loss_typ_ps  {max 10}
        arc_delay_vs_kit   {max 1.0}
        leak_ned_pct       {max 1.0}
        leak_nsd_pct       {max 0.4}
    }
}
