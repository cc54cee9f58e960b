# Comment read as a Verilator pragma

The build stopped with BADVLTPRAGMA because a comment in the cosimulation wrapper began with the word "Verilator". Verilator parses any comment that starts with its own name as a directive. The comment was reworded so that it begins with another word.
