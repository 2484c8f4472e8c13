* held_code: the shaper's capacitor code at 1, which tt picks, and the replica timer idle, through their driver impedance

rpeaking1 control peaking1 1k
rpeaking0 vdd peaking0 1k
rtiming control timing 1k
