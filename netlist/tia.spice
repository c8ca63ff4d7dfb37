* tia: the OTA wired as a transimpedance stage on the DAC's outputs

.subckt tia VDD VSS INP INN OUTP OUTN VOCM
xota VDD VSS INP INN OUTP OUTN VOCM CMS ota
xfb VSS INP INN OUTP OUTN CMS tia_fb
.ends
