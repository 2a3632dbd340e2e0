* ngspice start-up for the project decks
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
