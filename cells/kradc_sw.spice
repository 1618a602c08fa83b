* kradc mid-rail switch
.subckt kradc_sw A B ON ONB VDD VSS size=1
* size scales both devices; 1 gives 1.3 kohm at ss_cold over 0.4 to 0.8 V
XMN A ON B VSS sg13_lv_nmos w={10u*size} l=0.3u ng=1 as={3.4p*size} ad={3.4p*size} ps={20u*size+0.68u} pd={20u*size+0.68u}   $ least gate area for 1.5 kohm near L = 0.3 um
XMP A ONB B VDD sg13_lv_pmos w={20u*size} l=0.15u ng=2 as={6.8p*size} ad={3.4p*size} ps={40u*size+1.36u} pd={20u*size+0.68u}   $ fingers over 12 um lose drive in the model
.ends
