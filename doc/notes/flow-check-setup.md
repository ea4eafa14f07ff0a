# check_setup passes an unconstrained SDC

The final timing sessions run check_setup so that a port or register left without a constraint can't simply drop out of the worst slack. OpenSTA's check_setup prints its warnings (ports missing set_input_delay or set_output_delay, unclocked registers, unconstrained endpoints) but returns 0 whether or not it finds any, so testing its result catches nothing. An SDC without the output delays gave the same worst slacks as the full one.

The session now captures what check_setup prints (sta::redirect_string_begin and sta::redirect_string_end) and stops with exit status 1 if the text is not empty. The same SDC without output delays now stops the timing at the first corner, and the script exits non-zero. A side with no path at all reads a slack of 1e30 s, which the session also refuses.
