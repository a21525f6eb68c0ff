compose floor_g values 1 5 7 12
compose floor_c values 0 0 2 3
