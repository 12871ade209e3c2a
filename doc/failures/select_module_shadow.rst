Bench scripts hiding the select module
======================================

The select bench's post script is ``benches/select.py``. A script run as
``python3 benches/agree.py`` puts ``benches/`` first on its import path, so ``import select``
inside the standard library's ``subprocess`` found the bench script in place of the system
module, and the first ngspice call of the agree and logic benches stopped with an import error.

Both scripts now take the folder off the import path before anything else is imported.
``benches/agree.py`` and ``benches/adc.py`` put the project root in its place and import the bench
helpers as ``benches.*``, and ``benches/logic.py`` drops the folder. Renaming the select post
script would remove the hazard for good, but it is named after its bench, as every post script is.
