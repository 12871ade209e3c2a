* Stage held in p1 with a zero input and the test path off: the bias leaf's load in the startup decks

rinp vcm_src vinp 50
rinn vcm_src vinn 50
rp1 vsup p1 50
rp1e vsup p1e 50
rp2 0 p2 50
rtm 0 tm_en 50
rts1 0 tsel1 50
rts0 0 tsel0 50
rfen 0 fen 50
rfup 0 fup 50
rfdn 0 fdn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm p1 p1e p2 tm_en tsel1 tsel0 fen fup fdn voutp voutn dh dl tp tn pd half cromdac
ctp tp 0 10p
ctn tn 0 10p
