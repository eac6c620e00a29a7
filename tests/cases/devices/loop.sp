* a subcircuit that instantiates itself
.subckt again a vss
Xagain a vss again
.ends
