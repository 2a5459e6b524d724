* vdta_osc operating values, read by the benches and the datasheet
.param iref_nom = 5u
.param itune_low = 0.2u
.param itune_high = 12u
.param vo2_expected = 0.35
