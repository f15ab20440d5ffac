* Supply, bias reference and the injector held idle, shared by the model's block decks
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vground vss 0 0
Ibias vdd ibias 10u
Rbias vdd ibias 1G
Vinj vinj_source 0 0.5
Rinj vinj_source vinj 100
Vinj_en inj_en_source 0 0
Rinj_en inj_en_source inj_en 100
Rfire0 inj_fire0 vss 100
Rfire1 inj_fire1 vss 100
Rfire2 inj_fire2 vss 100
Rrefresh refresh vss 100
Rhold hold vss 100
