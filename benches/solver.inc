* Newton only, with the default sparse solver and no shunt: with klu, or with 1 GOhm from every
* node to ground, it did not find the operating point from the guesses
