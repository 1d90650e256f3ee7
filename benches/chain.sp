Copmix whole chain, RF to differential IF at one RF frequency

.include chain_common.spice
.include chain_control.spice
.end
