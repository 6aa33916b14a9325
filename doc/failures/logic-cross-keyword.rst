CROSS is a SystemVerilog keyword
================================

The first compile of the front end stand-in stopped in Icarus with a syntax error at a task named
``cross``, which SystemVerilog reserves for coverage. The task is now ``schedule_crossing``.
