# Core: pull-up short at slow_cold with 1 uA load

With 1 uA per branch and a 4 uA pull-up at typical, the pull-up gave only 2.0 uA at slow_cold (ib_core at 0.6 of nominal, rail at 1.5 V). The two branches and the 1 uA load needed 2.1 uA there, so the output NMOS turned off and vref fell to 1.15 V. The branch current was lowered to 0.5 uA at typical (unit resistor 21.5 kohm) and the pull-up raised to 36 fingers (4.5 uA at typical). With less, the output NMOS ran so low at slow_cold that the load regulation missed 3 mV (3.4 mV with 32 fingers, 3.0 mV with 34). The unit bench (unit_core, dvref_load_mv at slow_cold) showed it. The pull-up is therefore 0.5 uA over its 4.0 uA budget.
