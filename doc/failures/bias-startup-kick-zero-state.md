# Start-up kick left the bias in its zero state

The first kick pulled pbias to ground through a long NMOS whenever nsense was low. At slow_cold it fired during the battery ramp, before the injected current had raised nbias. pbias fell, the sense copy charged nsense and cut the injector, and the bias settled with pcas at vbat, every cascode off and ib_core at zero.

The sense copy now has its own cascode on pcas, so nsense only rises once the NMOS side runs and pcas has formed. The kick is a copy of mn1 on nbias, so it carries at most the injected current and ends when nsense rises. The unbounded kick also left the bias bench ringing between 155 and 165 nA at slow_cold until the end of the run (trapezoidal integration, gone with Gear), and the bounded kick does not excite it.
