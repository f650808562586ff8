# runs TXMEAS with ARGS ('|' between arguments) and checks its exit status and output
string(REPLACE "|" ";" arguments "${ARGS}")
execute_process(COMMAND ${TXMEAS} ${arguments} RESULT_VARIABLE status OUTPUT_VARIABLE out ERROR_VARIABLE err)
message("${out}${err}")

if(EXPECT STREQUAL "fail")
  if(status EQUAL 0 OR NOT out STREQUAL "" OR NOT err MATCHES "${MATCH}")
    message(FATAL_ERROR "expected a failure matching '${MATCH}', exit status ${status}")
  endif()
elseif(NOT status EQUAL 0 OR NOT out MATCHES "${MATCH}")
  message(FATAL_ERROR "expected output matching '${MATCH}', exit status ${status}")
endif()
