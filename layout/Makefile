# Layout of the drawn blocks: one Magic Tcl script each, run into ../build/layout/

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
OUT = ../build/layout
CELLS = caparray ota cmfb sw

all: $(CELLS:%=$(OUT)/%.gds)

# Magic carries on after a script error, so the log is checked for one and for the DRC line.
$(OUT)/%.gds: %.tcl paint.tcl
	@mkdir -p $(OUT)
	@rm -f $@
	@echo "layout: $*"
	@cd $(OUT) && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@! grep -E "^Error|invalid command name|wrong # args" $(OUT)/$*.log
	@grep "^$*: .* Magic DRC errors" $(OUT)/$*.log
	@test -s $@

png: all
	$(PYTHON_EXE) png.py $(OUT) ../doc $(CELLS)

clean:
	rm -f $(CELLS:%=$(OUT)/%.gds) $(CELLS:%=$(OUT)/%.log)

.PHONY: all png clean
