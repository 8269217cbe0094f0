* every static pin of the analog part from params

.include codes.inc
.include trims.inc
