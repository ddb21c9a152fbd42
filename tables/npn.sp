npn13G2 current gain and transit frequency at one corner
.lib cornerHBT.lib @HBT@
.temp @TEMP@

* base current with a unit AC part, collector held by a source
ib 0 b dc 1u ac 1
vc c 0 @VCE@
xq1 c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
foreach ibase @IBASE@
  alter ib dc = $ibase
  op
  let vbase = v(b)
  set vbe = $&vbase
  ac lin 1 @FPROBE@ @FPROBE@
  let h21 = mag(i(vc))
  let icol = @q.xq1.qnpn13g2[ic]
  let ibdc = @q.xq1.qnpn13g2[ib]
  echo "npn_point $&icol $&ibdc $vbe $&h21"
  destroy all
end
.endc
.end
