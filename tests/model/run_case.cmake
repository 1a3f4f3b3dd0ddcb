string(REPLACE "|" ";" arguments "${ARGUMENTS}")
execute_process(
    COMMAND ${SOKMODEL} ${arguments}
    RESULT_VARIABLE status
    OUTPUT_VARIABLE output
    ERROR_VARIABLE message)

if(NOT status STREQUAL STATUS)
    message(FATAL_ERROR "exit status ${status}, expected ${STATUS}\n${output}${message}")
endif()

if(STATUS EQUAL 0)
    if(NOT message STREQUAL "" OR NOT output MATCHES "${EXPECT}")
        message(FATAL_ERROR "unexpected output:\n${output}${message}")
    endif()
    return()
endif()

string(FIND "${message}" "\n" newline)
string(LENGTH "${message}" length)
math(EXPR last "${length} - 1")
if(NOT output STREQUAL "")
    message(FATAL_ERROR "printed on stdout on failure:\n${output}")
endif()
if(NOT message MATCHES "^sokmodel: " OR NOT newline EQUAL last OR NOT message MATCHES "${EXPECT}")
    message(FATAL_ERROR "unexpected message:\n${message}")
endif()
