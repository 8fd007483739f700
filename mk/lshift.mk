LSHIFT_CORNERS = tt:tt:typ:27:3.3:1.2 ss_cold:ss:wcs:-40:3.0:1.08 ff_hot:ff:bcs:105:3.6:1.32 \
	ss_m40_3v6:ss:typ:-40:3.6:1.08 sf_m40_3v6:sf:typ:-40:3.6:1.08 ff_105_3v0:ff:typ:105:3.0:1.08 \
	ss_105_3v0:ss:typ:105:3.0:1.08 fs_105_3v6:fs:typ:105:3.6:1.08
LSHIFT_BUILD = build/lshift
SG13G2_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# level shifter benches at the corners and the supply crossings, outside CI
# signoff's corners cannot give sf and fs, so the model sections are written here as signoff writes them
.PHONY: lshift
lshift:
	rm -rf $(LSHIFT_BUILD) && mkdir -p $(LSHIFT_BUILD)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $(LSHIFT_BUILD)/.spiceinit
	for model in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $(SG13G2_SPICE)/osdi/$$model.osdi" >> $(LSHIFT_BUILD)/.spiceinit; done
	set -e; cd $(LSHIFT_BUILD); for corner in $(LSHIFT_CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  for bench in lshift powerup_lshift; do \
	    { echo "* $$bench at $$1"; \
	      echo ".lib $(SG13G2_SPICE)/models/cornerMOSlv.lib mos_$$2"; \
	      echo ".lib $(SG13G2_SPICE)/models/cornerMOShv.lib mos_$$2"; \
	      echo ".lib $(SG13G2_SPICE)/models/cornerRES.lib res_$$3"; \
	      echo ".lib $(SG13G2_SPICE)/models/cornerCAP.lib cap_$$3"; \
	      echo ".lib $(SG13G2_SPICE)/models/cornerHBT.lib hbt_$$3"; \
	      echo ".lib $(SG13G2_SPICE)/models/cornerDIO.lib dio_tt"; \
	      echo ".temp $$4"; echo ".param vdd=$$5 vdd_lo=$$6"; \
	      echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	      echo ".include $(CURDIR)/netlist/odira_lshift.sp"; \
	      echo ".include $(CURDIR)/bench/$$bench.sp"; } > $${bench}_$$1.sp; \
	    ngspice -b $${bench}_$$1.sp > $${bench}_$$1.log 2>&1 || { echo "$$bench at $$1: ngspice failed"; exit 1; }; \
	    grep -E '^[a-z_0-9]+ *= ' $${bench}_$$1.log | grep -vE '_(s|a) *= ' | sed "s/^/$$1 $$bench: /" >> results.txt; \
	  done; \
	done
	! grep failed $(LSHIFT_BUILD)/results.txt
	test $$(grep -c . $(LSHIFT_BUILD)/results.txt) -eq 176
	cat $(LSHIFT_BUILD)/results.txt
