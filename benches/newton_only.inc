* Newton from the guesses, or no figure: gmin and source stepping put the samples that Newton
* does not solve into states with a loop at its bound after minutes each, so they are off, and
* the transient fallback is deselected (a step of 0), since a sample that Newton leaves with
* NaN in an HBT's self-heating keeps the fallback running without end. A sample that Newton
* does not solve fails its operating point at once and prints no figure
.control
optran 1 0 0 0 2f 0
.endc
