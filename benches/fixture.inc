* supply, trim pins and output load of the front end

.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.2
vpd vpd 0 {vdd}

vtrim4 drive4 0 {trim4*vdd}
vtrim3 drive3 0 {trim3*vdd}
vtrim2 drive2 0 {trim2*vdd}
vtrim1 drive1 0 {trim1*vdd}
vtrim0 drive0 0 {trim0*vdd}
rtrim4 drive4 trim4 10k
rtrim3 drive3 trim3 10k
rtrim2 drive2 trim2 10k
rtrim1 drive1 trim1 10k
rtrim0 drive0 trim0 10k

xdut vdd 0 in out trim4 trim3 trim2 trim1 trim0 lynqor
cout out 0 100f
