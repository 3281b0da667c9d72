* The trim search on the nominal schematic gives s = -1 at tt, ss_cold and
* ff_cold and s = 0 at ss_hot, the only corner hotter than 100 C.
vtrim4 trim4_source 0 0
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
btrim0 trim0_source 0 v = temper > 100 ? 0 : {vdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
