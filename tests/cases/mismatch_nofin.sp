.subckt bare a b
None a b 0 0 nmos_lvt
.ends
