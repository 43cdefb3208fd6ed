Flow bench hung in ABC without a terminal type
==============================================

The flow bench (``make flow-bench``) hung in Yosys's ABC step until its
15-minute limit when no terminal type was set. In a clone at a long path,
with the bench's TMPDIR then inside ``build/flow/orfs/scratch``, it hung with
TERM unset (stopped by a 300 s time-out) and finished with TERM=xterm.

A small design shows the cause without the flow. ``yosys -p "read_verilog
t.v; synth -top t; abc"`` with TERM unset or dumb finished in 0.2 s with a
TMPDIR of 35 characters and hung (20 s time-out) with 36 characters or more.
With TERM=xterm it finished at 105 characters. Yosys hands ABC the line
``source <TMPDIR>/yosys-abc-XXXXXX/abc.script``, and ABC echoes it after its
8-column prompt, so 36 characters make an echo of 79 columns. Piped into
``yosys-abc`` by hand with TERM unset or dumb, such a line came back as a
carriage return, a ``<`` and the line's tail, which is how readline scrolls
a long line on a terminal it knows nothing about. With TERM=xterm the whole
line came back. In a hung run Yosys sat in a read of the pipe from ABC's
output while ABC waited at its prompt for the next command, so Yosys never
saw what it was waiting for.

Fix: the bench gives Yosys and the flow a TMPDIR of its own under /tmp
(about 24 characters), fails at once if that path grows past 35
characters, and starts every tool with its standard input on /dev/null
(flow/flow_bench.py). From the same long-path clone the bench then finished
with TERM unset (88 s) and with TERM=dumb (80 s), with no route violation,
7.1326 ns of setup slack and 0.1588 ns of hold slack, as with TERM=xterm.
