* inner_node: a capacitor on a subcircuit's inner node by its flattened name, at the top and in a parent
.subckt divider a b
R1 a inner 1k
R2 inner b 1k
.ends divider

.subckt load plus minus
C1 plus minus 1n
.ends load

.subckt parent a b
Xd a b divider
Xc xd.inner 0 load
.ends parent

Vin in 0 dc 0 ac 1

* BARE, NAMED FROM THE TOP, NAMED INSIDE A PARENT
Xbare in out_bare divider
Rbare out_bare 0 1meg
Xtop in out_top divider
Rtop out_top 0 1meg
Ctop xtop.inner 0 1n
Xnested in out_nested parent
Rnested out_nested 0 1meg

.control
* 1 kohm into 1 nF has its corner at 159.15 kHz
ac lin 1 159.15k 159.15k
let bare = vm(xbare.inner)
let top = vm(xtop.inner)
let nested = vm(xnested.xd.inner)
echo "bare = $&bare"
echo "top = $&top"
echo "nested = $&nested"
.endc
.end
