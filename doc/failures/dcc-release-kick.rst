Trim kicked at hold release before the filters settled
======================================================

In an exploratory closed-loop run at tt (receiver, pre and dcc, 52% input, transistors), hold was released 2 ns after the start, while the averaging filters still held the levels of the operating point, where the input rests and ref and refb sit at opposite rails.
The dcc saw a large false difference of high times and drove trim 17 mV the wrong way before the filters settled, about 30 ns later.
A stopped forwarded clock leaves the filters in the same state, so a release soon after the clock returns would do the same.
N31 now shorts low0 to low4 while hold is asserted, so both filters start from the same level at release.
