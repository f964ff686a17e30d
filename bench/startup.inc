* supply ramp under power-down, then release with the integrator in reset and the template static
.param release=100n

VDD vdd 0 pwl(0 0 20n {vdd})
IREF vdd iref pwl(0 0 {release} 0 {release+1n} 20u)
VEN en 0 pwl(0 0 {release} 0 {release+100p} {vdd})
VREADY ready 0 0
VRSTI rsti 0 pwl(0 0 20n {vdd})
VTPL tpl 0 0
RINP inp 0 50
RINN inn 0 50

xdut vdd 0 inp inn tpl iref en rsti ready outp outn glecor_channel

RADCP outp adcp 100
CADCP adcp 0 1p
RADCN outn adcn 100
CADCN adcn 0 1p
