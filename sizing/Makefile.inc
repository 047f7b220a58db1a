# GM/ID TABLES AND SIZES
PDK_ROOT ?= /opt/pdk
GMID_KIT := $(PDK_ROOT)/ihp-sg13g2
GMID_DIR := build/gmid
GMID_RUN := $(GMID_DIR)/run

.PHONY: gmid sizes

# The run folder gets its own start-up file with the kit path written out, since PDK may name another kit.
gmid:
	rm -rf $(GMID_RUN)
	mkdir -p $(GMID_RUN)
	sed -n -e 's|$$PDK_ROOT/$$PDK|$(GMID_KIT)|g' -e 's|$$PDK_ROOT/ihp-sg13g2|$(GMID_KIT)|g' -e '/^osdi/p' -e '/^setcs sourcepath/p' \
		$(GMID_KIT)/libs.tech/ngspice/.spiceinit > $(GMID_RUN)/.spiceinit
	echo 'set num_threads=1' >> $(GMID_RUN)/.spiceinit
	test $$(grep -c '^osdi' $(GMID_RUN)/.spiceinit) -ge 4
	cd $(GMID_RUN) && ngspice -b $(CURDIR)/sizing/gmid.sp > ngspice.log 2>&1 \
		|| { tail -n 20 ngspice.log; exit 1; }
	python3 sizing/tables.py $(GMID_RUN) $(GMID_DIR)

sizes:
	python3 sizing/size.py
