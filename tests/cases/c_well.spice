.param c_well=159f
