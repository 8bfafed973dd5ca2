* CODE 00000 AND LOAD
* Trim pins driven low through 1 kOhm, vok and bod loaded with 1 pF
rtrim4 trim4 vss 1k
rtrim3 trim3 vss 1k
rtrim2 trim2 vss 1k
rtrim1 trim1 vss 1k
rtrim0 trim0 vss 1k
cload vok vss 1p
cbod bod vss 1p
