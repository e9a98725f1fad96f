* a header whose model card is garbled
.model broken_model nosuchtype level=99
