box 545 453 579 477
feedback add "CIF error in cell otkeep_dand2_1, layer CONT: no room for contacts in area!" pale
box 530 309 564 317
feedback add "CIF error in cell otkeep_dand2_1, layer CONT: no room for contacts in area!" pale
