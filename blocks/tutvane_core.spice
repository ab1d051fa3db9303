* tutvane_core: the six blocks wired into the MDLL (filled in when the blocks land)
