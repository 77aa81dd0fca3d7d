* Newton from the guesses, or no figure: gmin and source stepping put the samples that Newton
* does not solve into states with a loop at its bound after minutes each, so they are left
* out, and the transient fallback is cut to 2 fs, whose point the state guard refuses
.control
optran 1 0 0 1f 2f 0
.endc
