Icarus does not match a string in a case statement
==================================================

The testbench that gives the generated controls first chose the pin of each event line with a case
statement on the string it read. Icarus compiled it but reported "operand width mismatch" at run
time, applied no event, and the run ran no conversion. The pins are now chosen by an if chain of
string equalities, and the generator fails on any line of the run's output that names an error.
