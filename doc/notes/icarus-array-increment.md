# Testbench would not load in vvp

The first build of the sequencer's testbench compiled, but vvp stopped with
"unresolved functor reference" and "Program not runnable".

Cause: Icarus Verilog 13.0 emits a store to a missing variable for a
post-increment of an array element inside a task (`order = rises[pin]++`).

Fix: the element is read and written in two statements.
