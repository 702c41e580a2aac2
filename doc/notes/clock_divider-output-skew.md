# Clock divider: skew between out and outb

The first cut took `outb` from an inverter on the slave node and `out` from an inverter on the slave's forward inverter, so `out` always followed `outb` by one gate. The slave node also carried the `outb` inverter and the toggle feedback, and its rising edge came from the two-stack pull-up of the reset NOR through a transmission gate. At ss the divider bench measured 13 ps of skew between `out` and `outb`, and the output rose 26 ps later than it fell after its clock edge, so a 4 GHz output was high for about 100 ps of its 250 ps period.

The slave now has a copy node that is written from the master keeper through its own transmission gate in the same clock phase as the slave and is held from the slave's forward inverter while the clock is low. `out` and `outb` each come from one inverter on one of the two nodes that switch together. The NOR pull-up was widened to pfin=4 and the output inverters use pfin=5 with nfin=4. Without junction areas in the netlist, this gave 6 ps of skew at ss and rising and falling delays within 1 ps. With the junction areas that netlisting now adds, the bench measures 10 ps of skew at ss and a falling delay 18 ps longer than the rising one, so the balance has to be redone on the present netlist.
