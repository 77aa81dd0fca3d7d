* klu and a shunt of 1 gohm on every node: at ss and 125 c the extracted core finds its operating
* point only through the transient operating point, and without them that fails or takes over
* 15 minutes
.option klu rshunt=1e9
