# the block name is left unquoted
kit = "sky130"
block = tia3
topology = "inverter_chain"
