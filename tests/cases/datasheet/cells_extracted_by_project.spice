* The cells of bench channel
* notac_core, extracted by the project
* notac_core
.subckt notac_core x s out vdd vss
.ends notac_core
* notac_lsh1
.subckt notac_lsh1 in inb out dvdd vdd vss
.ends notac_lsh1
