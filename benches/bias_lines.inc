* bias line sense
* a 10-fin tail on each line with its drain held at 0.35 V, read as uA a fin
Vsense_tia sense_tia 0 0.35
Nsense_tia sense_tia vbn_tia 0 0 nmos_lvt nfin=10
Vsense_la sense_la 0 0.35
Nsense_la sense_la vbn_la 0 0 nmos_lvt nfin=10
Vsense_sla sense_sla 0 0.35
Nsense_sla sense_sla vbs_la 0 0 nmos_lvt nfin=10
Vsense_spi sense_spi 0 0.35
Nsense_spi sense_spi vbs_pi 0 0 nmos_lvt nfin=10
