* biaslp: low-pass of the filter's bias lines vbp and vtl
.subckt biaslp vbp vtl vbpf vtlf vss

* A code step only has to settle the replica within its reset cycle, so the
* filter's headers and trim gates may follow slowly. The 3.8 pF also keeps
* signal coupled through those gates from reaching the other cells.
XRfbp vbp vbpf vss rppd w=0.5u l=40u b=0
XRftl vtl vtlf vss rppd w=0.5u l=40u b=0
XCfbp vbpf vss cap_cmim w=50u l=50u
XCftl vtlf vss cap_cmim w=50u l=50u
.ends biaslp
