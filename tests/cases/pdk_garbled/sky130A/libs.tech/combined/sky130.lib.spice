* a model library whose tt section names a model file that does not exist
.lib tt
.include no_such_model_file.spice
.endl tt
