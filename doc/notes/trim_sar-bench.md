# sar bench operating point and control script

The first sar run reported a singular matrix at the operating point, with gmin and source stepping both failing, and ngspice fell back to a transient operating point. The hold node of the bench comparator stand-in had only a capacitor and a B-source that carries no current while strobe is low. We added 1 GOhm from that node to ground, and the operating point now converges directly.

In the control script, ngspice read the `>` of a comparison in a `let` line as an output redirect when the line held more than one. We write every comparison there with `gt`.
