* bench photodiode: cathode on its own supply, 200 fF, 1 MOhm shunt, 20 ohm series

.param ipd=50u

cpd vpd anode 200f
rpd vpd anode 1meg
rseries anode in 20
