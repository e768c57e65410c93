# kit: say where the kit is, or fail with nokit.
proc setro::step_kit {args} {
    set k [setro::kit]
    puts "setro: kit ihp-sg13g2 at $k"
}
