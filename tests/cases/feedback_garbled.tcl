box 545 453 579 477
feedback add "CIF error" pale
box 530 309 564
