# Set-up time and start-up file of the characterisation decks

The first characterisation runs read their own start-up file from the run folder, which took the
place of the one that signoff names in SPICE_USERINIT_DIR. ngspice then ran in its default mode, in
which the kit's binned models inside each device subcircuit make the set-up time grow with the
square of the devices. Slices on their ladder took 2 s for one, 7 s for four, 22 s for eight and
66 to 75 s for fifteen, before the operating point. The command reset reads the deck again, so a
bisection that resets for each step paid this at every step. The same file also dropped signoff's
ng_nomodcheck, and at slow_cold a BSIM4 parameter check on the bias's 0.42/20 start-up pfet
stopped the run.

signoff's start-up file selects the hsa compatibility mode, in which the fifteen slices are set up
in 8 s. The benches now leave that file in force and stop if it is missing. Each corner keeps one
ngspice process, driven through a pipe, and a single transient is paused at the end of every
conversion to read the outputs and move the inputs, so the deck is set up once and the operating
point is found once. That operating point spent half a minute in gmin stepping, which always failed,
before source stepping found it, so the decks go to source stepping at once.

The model benches run the schematic slice. The extracted slice has 297 devices and 464 capacitors
against the schematic's 108 devices, and every conversion of the fifteen would cost that much more.
