*ng_script
* ---------------------------------------------------------------------------
* native_dc.cmd  Re-reads ngspice's compatibility flags
* ---------------------------------------------------------------------------
* ngspice sets its compatibility flags from ngbehavior each time it reads a
* file, and a command file like this one is the least that it can read.
