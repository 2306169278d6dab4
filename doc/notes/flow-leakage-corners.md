# Leakage of the logic at the fast corner

The stock flow loads the slow and the fast Liberty in one session, and its final power report at the fast corner gave 68.8 nW of leakage for `maira_ctrl`. One clock buffer (sg13g2_buf_4) read 1.137 nW there, between its 0.620 nW in the fast Liberty and 1.653 nW in the slow one, so the report mixes the two. A session with the fast Liberty alone reproduces the Liberty's figure. The flow bench therefore times and reports each corner in an OpenROAD session of its own on the final database and its parasitics (flow/sta.tcl), and prints 57.4 nW at the fast corner (flow bench, run by hand on 2 cores). The flow's report also gives the worst setup slack over both corners only, and the bench takes setup slack from the slow session.
