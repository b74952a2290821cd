* mismatch and wire-load defaults shared by every deck
* a bench turns mismatch on with .param mismatch=1 after this include and a fixed .option seed
.param mismatch=0
.func dvt(nfin, len) {mismatch*agauss(0, 15m*sqrt(20n/(nfin*len)), 1)}
.param wire_local=0.15f
.param wire_block=0.5f
