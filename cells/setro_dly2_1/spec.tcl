# setro_dly2_1: the fixed TEL delay that sets t_eval.
return {
    pins        {A {dir input use signal} Y {dir output use signal function "A"}
                 VDD {dir inout use power} VSS {dir inout use ground}}
    kit_peer    sg13g2_dlygate4sd2_1
    kit_peer_pins {A A Y X}
    goals {
        cell_rise_typ_ps  {min 150 max 250}
        cell_fall_typ_ps  {min 150 max 250}
        rise_fall_skew_pct {max 10}
        area_um2          {max 14.52}
        delay_per_area_vs_kit {min 1.2}
    }
}
