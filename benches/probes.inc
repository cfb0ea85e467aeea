* Probes of the integrating nodes
* Order: A1 B1 A2 B2 A3 B3. The decks save these and write them under the names a1 to b3.
* For comparators that integrate on inner nodes, the list becomes
* ( xdut.xcomparator1.integrate_a xdut.xcomparator1.integrate_b ... xdut.xcomparator3.integrate_b ).
.control
set integrating_nodes = ( xdut.a1 xdut.b1 xdut.a2 xdut.b2 xdut.a3 xdut.b3 )
.endc
