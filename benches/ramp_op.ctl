*ng_script
* the operating point of a whole-circuit deck: Newton's method, then gmin stepping
* (dynamic, then true), then source stepping, and last a 5 us transient, in steps of at most
* 10 ns, in which every source ramps from zero over 1 us, a power-up of the deck's own circuit
* (design failures, Operating points from a supply ramp). optran acts on the loaded circuit, so
* decks source this in their control section before each tran or op and after each reset; a
* start-up file can't set it
optran 0 1 1 10n 5u 1u
