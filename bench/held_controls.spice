* held_controls: the chain's controls low through their driver impedance, threshold 30 mV under vbl

vcontrol control 0 0
rhold control hold 1k
rcal control cal 1k
rtrim4 control trim4 1k
rtrim3 control trim3 1k
rtrim2 control trim2 1k
rtrim1 control trim1 1k
rtrim0 control trim0 1k
bthreshold threshold 0 v=v(vbl)-0.03
rthreshold threshold vth 10k
