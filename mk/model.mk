.PHONY: model

# the fit at CORNER, with the model's gain against the transistors'; at tt it also
# rewrites model/gulsa_tt.params, which the logic bench reads
model: all
	signoff sim signoff/gulsa.toml model --corner $(CORNER) --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/gulsa_model.params build/model/$(CORNER).params
	if [ "$(CORNER)" = tt ]; then cp build/model/tt.params model/gulsa_tt.params; fi

# the records too long for CI, on the model at tt, with the offsets of the last sign-off run
.PHONY: model-records
model-records:
	tclsh model/records.tcl model/gulsa_tt.params build/signoff/gulsa/spec/values.csv doc/model_records.rst
