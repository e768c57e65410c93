# setro_s2tel_1: single rail to TEL encoder (the SC-DDPL paper, Sec. III-C, Fig. 6).
return {
    pins {
        A   {dir input  use signal}
        CK  {dir input  use signal}
        CKD {dir input  use signal}
        Y   {dir output use signal function "CK&(A|CKD)"}
        YN  {dir output use signal function "CK&(!A|CKD)"}
        VDD {dir inout  use power}
        VSS {dir inout  use ground}
    }
    tel {outputs {{Y YN}} clocks {CK CKD}}
    constraints {{A CK non_seq_setup_rising} {A CK non_seq_hold_falling}}
    kit_netlists {
        fig6 {
            title "the same function in kit cells: 2 sg13g2_mux2_1 + 2 sg13g2_and2_1 (the SC-DDPL paper, Fig. 6)"
            insts {
                {sg13g2_mux2_1 {S A A1 CK A0 CKD X m1}}
                {sg13g2_and2_1 {A CK B m1 X Y}}
                {sg13g2_mux2_1 {S A A1 CKD A0 CK X m2}}
                {sg13g2_and2_1 {A CK B m2 X YN}}
            }
        }
    }
    goals { area_um2 {max 27.0} rail_delay_match_typ_ps {max 5} }
}
