* The production trim search on the drawn nominal comparator and trim array
* gives s = -1 at tt and ss_hot and s = -2 at ss_cold and ff_cold, the two
* corners at -40 C, so the code follows the temperature.
vtrim4 trim4_source 0 0
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
btrim1 trim1_source 0 v = temper < 0 ? {vdd} : 0
btrim0 trim0_source 0 v = temper < 0 ? 0 : {vdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
